# Chains of the CI cells, timed in OpenSTA against an ngspice run of the same chain at each corner
input_transition = 0.2   # ns, the library's slew thresholds
loads = [0.001, 0.02]    # pF on every stage's output net, light and heavy

[[chain]]
verilog = "kapwr_chain.v"
top = "kapwr_chain"
input = "in"
output = "out"

[[chain]]
verilog = "iso_chain.v"
top = "iso_chain"
input = "in"
output = "out"

[[chain]]
verilog = "latch_chain.v"
top = "latch_chain"
input = "in"
output = "out"
case = { sleep_b = 1 }

# Held out from the choice of the characterisation stimulus, to judge it (also alone in held_out.toml)
[[chain]]
verilog = "held_out.v"
top = "held_out"
input = "in"
output = "out"
loads = [0.002]
net_loads = { n1 = 0.002, n2 = 0.010, n3 = 0.0005, n4 = 0.030, n5 = 0.004, out = 0.008 }
