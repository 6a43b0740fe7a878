// Six stages of the cells every CI library holds, in another order than kapwr_chain: the isolating buffer
// through its data pin first, and through its SLEEP pin, inverting, in the middle
module held_out (in, out);
  input in;
  output out;
  wire n1, n2, n3, n4, n5;

  sky130_fd_sc_hd__lpflow_isobufsrc_4 u1 (.A(in), .SLEEP(1'b0), .X(n1));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_8 u2 (.A(n1), .Y(n2));
  sky130_fd_sc_hd__lpflow_clkbufkapwr_2 u3 (.A(n2), .X(n3));
  sky130_fd_sc_hd__lpflow_isobufsrc_4 u4 (.A(1'b1), .SLEEP(n3), .X(n4));
  sky130_fd_sc_hd__lpflow_clkbufkapwr_2 u5 (.A(n4), .X(n5));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_8 u6 (.A(n5), .Y(out));
endmodule
