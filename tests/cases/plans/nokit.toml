# A plan naming a kit that is not installed
kit = "nokit"
library = "sky130_fd_sc_hd"
cells = ["sky130_fd_sc_hd__lpflow_clkinvkapwr_8"]

[[corner]]
name = "ss_n40C_1v28"
role = "direct"
