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
