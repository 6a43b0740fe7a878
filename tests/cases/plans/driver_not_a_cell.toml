# A driver that is not one of the plan's cells
kit = "sky130A"
library = "sky130_fd_sc_hd"
cells = ["sky130_fd_sc_hd__lpflow_isobufsrc_4"]
driver = "sky130_fd_sc_hd__lpflow_clkinvkapwr_8"

[[corner]]
name = "ss_n40C_1v28"
role = "direct"
