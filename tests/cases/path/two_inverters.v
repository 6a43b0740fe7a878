// Two KAPWR inverters in series, the second driven by the first one's own output waveform
module two_inverters (in, out);
  input in;
  output out;
  wire n1;

  sky130_fd_sc_hd__lpflow_clkinvkapwr_8 u1 (.A(in), .Y(n1));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_8 u2 (.A(n1), .Y(out));
endmodule
