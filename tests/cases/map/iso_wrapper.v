// Isolation wrapper around a few gates
module iso_wrapper (a, b, c, d, sleep, low, high);
  input a, b, c, d, sleep;
  output low, high;
  wire both, either, differ;

  // Core logic
  assign both = a & b;
  assign either = c | d;
  assign differ = both ^ ~either;

  // Clamp low to 0 and high to 1 while sleep is asserted
  assign low = differ & ~sleep;
  assign high = either | sleep;
endmodule
