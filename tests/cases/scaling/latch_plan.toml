# Two tt 125 C anchors and the scaled supply between them, for scaling the isolation latch without ngspice
kit = "sky130A"
library = "sky130_fd_sc_hd"
cells = ["sky130_fd_sc_hd__lpflow_inputisolatch_1"]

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
cells = ["sky130_fd_sc_hd__lpflow_inputisolatch_1"]
processes = ["tt"]
temperatures = [25, 125]
drain = [0.6, 1.0]
leakage_drain = [0.7, 0.8, 0.9]
window = [0.70, 0.90]
