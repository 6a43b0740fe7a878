// Seven stages of the cells every CI library holds: the KAPWR buffer and inverter, and the isolating
// buffer through its data pin and, inverting, through its SLEEP pin
module kapwr_chain (in, out);
  input in;
  output out;
  wire n1, n2, n3, n4, n5, n6;

  sky130_fd_sc_hd__lpflow_clkbufkapwr_2 u1 (.A(in), .X(n1));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_8 u2 (.A(n1), .Y(n2));
  sky130_fd_sc_hd__lpflow_isobufsrc_4 u3 (.A(n2), .SLEEP(1'b0), .X(n3));
  sky130_fd_sc_hd__lpflow_isobufsrc_4 u4 (.A(1'b1), .SLEEP(n3), .X(n4));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_8 u5 (.A(n4), .Y(n5));
  sky130_fd_sc_hd__lpflow_clkbufkapwr_2 u6 (.A(n5), .X(n6));
  sky130_fd_sc_hd__lpflow_isobufsrc_4 u7 (.A(n6), .SLEEP(1'b0), .X(out));
endmodule
