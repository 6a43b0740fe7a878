# A direct corner below 1 V, whose transitions run far past the shipped slew axis
kit = "sky130A"
library = "sky130_fd_sc_hd"
cells = ["sky130_fd_sc_hd__lpflow_clkinvkapwr_8"]

[[corner]]
name = "tt_025C_0v80"
role = "direct"
