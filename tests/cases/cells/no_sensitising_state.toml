# An arc from an input that the function does not read
name = "sky130_fd_sc_hd__lpflow_inputiso0n_1"

leakage_when = ["!A&!SLEEP_B", "!A&SLEEP_B", "A&!SLEEP_B", "A&SLEEP_B"]

pg_pin = [
    { name = "VGND", type = "primary_ground" },
    { name = "VNB", type = "pwell" },
    { name = "VPB", type = "nwell" },
    { name = "VPWR", type = "primary_power" },
]

[[pin]]
name = "A"
direction = "input"
related_power_pin = "VPWR"
related_ground_pin = "VGND"

[[pin]]
name = "SLEEP_B"
direction = "input"
related_power_pin = "VPWR"
related_ground_pin = "VGND"

[[pin]]
name = "X"
direction = "output"
function = "A"
related_power_pin = "VPWR"
related_ground_pin = "VGND"

# NAND of A and SLEEP_B into a_59_75#, then the output inverter
[[arc]]
related_pin = "A"
pin = "X"
timing_sense = "positive_unate"
timing_type = "combinational"
stages = [
    { name = "a_59_75#", nfet = "sky130_fd_pr__nfet_01v8", nfet_w = 0.42, pfet = "sky130_fd_pr__pfet_01v8_hvt", pfet_w = 0.42 },
    { name = "X", nfet = "sky130_fd_pr__nfet_01v8", nfet_w = 0.65, pfet = "sky130_fd_pr__pfet_01v8_hvt", pfet_w = 1.0 },
]

[[arc]]
related_pin = "SLEEP_B"
pin = "X"
timing_sense = "positive_unate"
timing_type = "combinational"
stages = [
    { name = "a_59_75#", nfet = "sky130_fd_pr__nfet_01v8", nfet_w = 0.42, pfet = "sky130_fd_pr__pfet_01v8_hvt", pfet_w = 0.42 },
    { name = "X", nfet = "sky130_fd_pr__nfet_01v8", nfet_w = 0.65, pfet = "sky130_fd_pr__pfet_01v8_hvt", pfet_w = 1.0 },
]
