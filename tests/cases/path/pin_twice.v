// One pin connected twice
module pin_twice (in, out);
  input in;
  output out;

  sky130_fd_sc_hd__lpflow_clkinvkapwr_8 u1 (.A(in), .A(in), .Y(out));
endmodule
