// The isolating buffer held asleep, so its output never leaves 0
module stuck_chain (in, out);
  input in;
  output out;
  wire n1;

  sky130_fd_sc_hd__lpflow_clkbufkapwr_2 u1 (.A(in), .X(n1));
  sky130_fd_sc_hd__lpflow_isobufsrc_4 u2 (.A(n1), .SLEEP(1'b1), .X(out));
endmodule
