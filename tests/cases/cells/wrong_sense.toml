# An inverter whose arc claims the wrong sense
name = "sky130_fd_sc_hd__lpflow_clkinvkapwr_8"
leakage_when = ["!A", "A"]

pg_pin = [
    { name = "KAPWR", type = "backup_power" },
    { name = "VGND", type = "primary_ground" },
    { name = "VNB", type = "pwell" },
    { name = "VPB", type = "nwell" },
    { name = "VPWR", type = "primary_power" },
]

[[pin]]
name = "A"
direction = "input"
related_power_pin = "KAPWR"
related_ground_pin = "VGND"

[[pin]]
name = "Y"
direction = "output"
function = "!A"
related_power_pin = "KAPWR"
related_ground_pin = "VGND"

[[arc]]
related_pin = "A"
pin = "Y"
timing_sense = "positive_unate"
timing_type = "combinational"
stages = [
    { name = "Y", nfet = "sky130_fd_pr__nfet_01v8", nfet_w = 0.42, pfet = "sky130_fd_pr__pfet_01v8_hvt", pfet_w = 1.0 },
]
