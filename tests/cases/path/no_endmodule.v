// The module never ends
module no_endmodule (in, out);
  input in;
  output out;

  sky130_fd_sc_hd__lpflow_clkinvkapwr_8 u1 (.A(in), .Y(out));
