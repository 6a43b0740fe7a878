# A case value that is neither 0 nor 1
input_transition = 0.2
loads = [0.001]

[[chain]]
verilog = "latch_chain.v"
top = "latch_chain"
input = "in"
output = "out"
case = { sleep_b = 2 }
