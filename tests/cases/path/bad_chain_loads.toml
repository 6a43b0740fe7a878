# A chain's own loads that hold a zero
input_transition = 0.2
loads = [0.001]

[[chain]]
verilog = "kapwr_chain.v"
top = "kapwr_chain"
input = "in"
output = "out"
loads = [0.002, 0.0]
