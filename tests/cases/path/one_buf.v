// One KAPWR buffer
module one_buf (in, out);
  input in;
  output out;
  sky130_fd_sc_hd__lpflow_clkbufkapwr_2 u1 (.A(in), .X(out));
endmodule
