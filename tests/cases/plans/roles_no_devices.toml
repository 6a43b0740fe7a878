# A scaled corner between its anchors, in a plan without [devices]
kit = "sky130A"
library = "sky130_fd_sc_hd"
cells = ["sky130_fd_sc_hd__lpflow_clkinvkapwr_8"]

[[corner]]
name = "tt_125C_0v75"
role = "anchor"

[[corner]]
name = "tt_125C_0v85"
role = "anchor"

[[corner]]
name = "tt_125C_0v80"
role = "scaled"
