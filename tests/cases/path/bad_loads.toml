# A load that is not a positive number
input_transition = 0.2
loads = [0.001, -0.02]

[[chain]]
verilog = "kapwr_chain.v"
top = "kapwr_chain"
input = "in"
output = "out"
