// The KAPWR buffer driving the KAPWR inverter
module buf_inv (in, out);
  input in;
  output out;
  wire n1;

  sky130_fd_sc_hd__lpflow_clkbufkapwr_2 u1 (.A(in), .X(n1));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_8 u2 (.A(n1), .Y(out));
endmodule
