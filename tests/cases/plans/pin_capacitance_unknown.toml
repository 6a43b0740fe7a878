# A pin capacitance definition the plan does not know
kit = "sky130A"
library = "sky130_fd_sc_hd"
cells = ["sky130_fd_sc_hd__lpflow_clkinvkapwr_8"]
driver = "sky130_fd_sc_hd__lpflow_clkinvkapwr_8"
pin_capacitance = "half swing"

[[corner]]
name = "ss_n40C_1v28"
role = "direct"
