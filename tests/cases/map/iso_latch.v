// Isolation wrapper around a level-sensitive latch
module iso_latch (a, b, enable, sleep, q_iso);
  input a, b, enable, sleep;
  output q_iso;
  reg q;

  // Latch a & b while enable is high
  always @*
    if (enable) q = a & b;

  // Clamp the output to 0 while sleep is asserted
  assign q_iso = q & ~sleep;
endmodule
