// Pins connected by position, which the chain reader refuses
module positional (in, out);
  input in;
  output out;

  sky130_fd_sc_hd__lpflow_clkinvkapwr_8 u1 (in, out);
endmodule
