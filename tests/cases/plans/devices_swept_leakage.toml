# A leakage run at the V_DS of the high sweep
kit = "sky130A"
library = "sky130_fd_sc_hd"
cells = ["sky130_fd_sc_hd__lpflow_clkinvkapwr_8"]

[[corner]]
name = "ss_n40C_1v28"
role = "direct"

[devices]
cells = ["sky130_fd_sc_hd__lpflow_clkinvkapwr_8"]
processes = ["tt"]
temperatures = [25, 125]
drain = [0.6, 1.0]
leakage_drain = [0.7, 0.8, 1.0]
window = [0.70, 0.90]
