# An isolation latch whose enable arc names one list of stages for both output edges
name = "sky130_fd_sc_hd__lpflow_inputisolatch_1"
is_isolation_cell = true

leakage_when = ["D&SLEEP_B&Q", "!D&SLEEP_B&!Q", "D&!SLEEP_B&Q", "D&!SLEEP_B&!Q", "!D&!SLEEP_B&Q", "!D&!SLEEP_B&!Q"]
min_pulse_width = ["SLEEP_B"]

pg_pin = [
    { name = "VGND", type = "primary_ground" },
    { name = "VNB", type = "pwell" },
    { name = "VPB", type = "nwell" },
    { name = "VPWR", type = "primary_power" },
]

# The nodes that hold IQ and IQ_N in the netlist, for setting a stored state
[latch]
variable = "IQ"
inverted = "IQ_N"
data_in = "D"
enable = "SLEEP_B"
node = "a_629_21#"
inverted_node = "a_476_47#"

[[pin]]
name = "D"
direction = "input"
related_power_pin = "VPWR"
related_ground_pin = "VGND"
isolation_cell_data_pin = true

[[pin]]
name = "SLEEP_B"
direction = "input"
related_power_pin = "VPWR"
related_ground_pin = "VGND"
isolation_cell_enable_pin = true

[[pin]]
name = "Q"
direction = "output"
function = "IQ"
isolation_enable_condition = "!SLEEP_B"
related_power_pin = "VPWR"
related_ground_pin = "VGND"

# D through the clocked inverter into a_476_47#, then the output inverter
[[arc]]
related_pin = "D"
pin = "Q"
timing_sense = "positive_unate"
timing_type = "combinational"
stages = [
    { name = "a_476_47#", nfet = "sky130_fd_pr__nfet_01v8", nfet_w = 0.42, pfet = "sky130_fd_pr__pfet_01v8_hvt", pfet_w = 0.64 },
    { name = "Q", nfet = "sky130_fd_pr__nfet_01v8", nfet_w = 0.65, pfet = "sky130_fd_pr__pfet_01v8_hvt", pfet_w = 1.0 },
]

# SLEEP_B opens the clocked inverter, which pulls a_476_47# down through a_193_47# for a rising Q and up
# through a_27_47# alone for a falling Q, then the output inverter
[[arc]]
related_pin = "SLEEP_B"
pin = "Q"
timing_sense = "non_unate"
timing_type = "rising_edge"
stages = [
    { name = "a_27_47#", nfet = "sky130_fd_pr__nfet_01v8", nfet_w = 0.42, pfet = "sky130_fd_pr__pfet_01v8_hvt", pfet_w = 0.55 },
    { name = "a_193_47#", nfet = "sky130_fd_pr__nfet_01v8", nfet_w = 0.42, pfet = "sky130_fd_pr__pfet_01v8_hvt", pfet_w = 0.55 },
    { name = "a_476_47#", nfet = "sky130_fd_pr__special_nfet_01v8", nfet_w = 0.36, pfet = "sky130_fd_pr__pfet_01v8_hvt", pfet_w = 0.42 },
    { name = "Q", nfet = "sky130_fd_pr__nfet_01v8", nfet_w = 0.65, pfet = "sky130_fd_pr__pfet_01v8_hvt", pfet_w = 1.0 },
]

[[constraint]]
related_pin = "SLEEP_B"
pin = "D"
timing_type = "setup_falling"

[[constraint]]
related_pin = "SLEEP_B"
pin = "D"
timing_type = "hold_falling"
