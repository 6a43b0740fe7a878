# A plan with a corner name not of the kit's form
kit = "sky130A"
library = "sky130_fd_sc_hd"
cells = ["sky130_fd_sc_hd__lpflow_clkinvkapwr_8"]

[[corner]]
name = "ss_minus40_1v28"
role = "direct"
