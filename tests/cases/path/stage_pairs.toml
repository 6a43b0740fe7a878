# Single cells and pairs of them, to tell a cell's own table from a stage driven by another cell
input_transition = 0.2   # ns, the library's slew thresholds
loads = [0.001]          # pF on every stage's output net

[[chain]]
verilog = "one_inverter.v"
top = "one_inverter"
input = "in"
output = "out"

[[chain]]
verilog = "two_inverters.v"
top = "two_inverters"
input = "in"
output = "out"

[[chain]]
verilog = "one_buf.v"
top = "one_buf"
input = "in"
output = "out"

[[chain]]
verilog = "buf_inv.v"
top = "buf_inv"
input = "in"
output = "out"
