// The isolating buffer's SLEEP pin left unconnected
module unconnected (in, out);
  input in;
  output out;

  sky130_fd_sc_hd__lpflow_isobufsrc_4 u1 (.A(in), .X(out));
endmodule
