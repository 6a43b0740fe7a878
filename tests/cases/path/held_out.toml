# Held out: this chain takes no part in the choice of the characterisation stimulus, and is kept apart to judge it
# Every driven net carries its own load, so the stages see unequal loads
input_transition = 0.2   # ns, the library's slew thresholds
loads = [0.002]          # pF, the row's load, which net_loads replaces on each net it names

[[chain]]
verilog = "held_out.v"
top = "held_out"
input = "in"
output = "out"
net_loads = { n1 = 0.002, n2 = 0.010, n3 = 0.0005, n4 = 0.030, n5 = 0.004, out = 0.008 }
