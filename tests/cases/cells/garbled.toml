# A cell file with an unterminated string
name = "sky130_fd_sc_hd__lpflow_clkinvkapwr_8
always_on = true
