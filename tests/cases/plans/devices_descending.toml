# Temperatures out of order
kit = "sky130A"
library = "sky130_fd_sc_hd"
cells = ["sky130_fd_sc_hd__lpflow_clkinvkapwr_8"]

[[corner]]
name = "ss_n40C_1v28"
role = "direct"

[devices]
cells = ["sky130_fd_sc_hd__lpflow_clkinvkapwr_8"]
processes = ["tt"]
temperatures = [125, 25]
drain = [0.6, 1.0]
leakage_drain = [0.7, 0.8, 0.9]
window = [0.70, 0.90]
