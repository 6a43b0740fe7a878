// One KAPWR inverter, for the check of the path bench against a plain deck
module one_inverter (in, out);
  input in;
  output out;

  sky130_fd_sc_hd__lpflow_clkinvkapwr_8 u1 (.A(in), .Y(out));
endmodule
