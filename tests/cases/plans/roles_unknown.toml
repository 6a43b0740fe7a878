# A role the plan does not know
kit = "sky130A"
library = "sky130_fd_sc_hd"
cells = ["sky130_fd_sc_hd__lpflow_clkinvkapwr_8"]

[[corner]]
name = "ss_n40C_1v28"
role = "direct"

[[corner]]
name = "tt_125C_0v80"
role = "interpolated"
