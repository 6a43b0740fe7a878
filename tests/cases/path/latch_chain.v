// Four stages through the isolation latch, which sleep_b holds transparent
module latch_chain (in, sleep_b, out);
  input in, sleep_b;
  output out;
  wire n1, n2, n3;

  sky130_fd_sc_hd__lpflow_clkbufkapwr_2 u1 (.A(in), .X(n1));
  sky130_fd_sc_hd__lpflow_inputisolatch_1 u2 (.D(n1), .SLEEP_B(sleep_b), .Q(n2));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_8 u3 (.A(n2), .Y(n3));
  sky130_fd_sc_hd__lpflow_isobufsrc_4 u4 (.A(n3), .SLEEP(1'b0), .X(out));
endmodule
