// Seven stages through the input isolation cells, by their data pins and by their enables, with the
// inverting isolating buffer and the KAPWR inverter between them
module iso_chain (in, out);
  input in;
  output out;
  wire n1, n2, n3, n4, n5, n6;

  sky130_fd_sc_hd__lpflow_inputiso1p_1 u1 (.A(in), .SLEEP(1'b0), .X(n1));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_8 u2 (.A(n1), .Y(n2));
  sky130_fd_sc_hd__lpflow_inputiso0n_1 u3 (.A(n2), .SLEEP_B(1'b1), .X(n3));
  sky130_fd_sc_hd__lpflow_inputiso1p_1 u4 (.A(1'b0), .SLEEP(n3), .X(n4));
  sky130_fd_sc_hd__lpflow_isobufsrc_4 u5 (.A(1'b1), .SLEEP(n4), .X(n5));
  sky130_fd_sc_hd__lpflow_inputiso0n_1 u6 (.A(1'b1), .SLEEP_B(n5), .X(n6));
  sky130_fd_sc_hd__lpflow_clkbufkapwr_2 u7 (.A(n6), .X(out));
endmodule
