# The low anchor 0.01 V below the device window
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

[devices]
cells = ["sky130_fd_sc_hd__lpflow_clkinvkapwr_8"]
processes = ["tt"]
temperatures = [25, 125]
drain = [0.6, 1.0]
leakage_drain = [0.7, 0.8, 0.9]
window = [0.76, 0.90]
