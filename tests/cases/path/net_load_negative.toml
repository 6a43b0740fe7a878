# A negative load
input_transition = 0.2
loads = [0.02]

[[chain]]
verilog = "two_inverters.v"
top = "two_inverters"
input = "in"
output = "out"
net_loads = { out = 0.012, n1 = -0.004 }
