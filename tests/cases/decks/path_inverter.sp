* path check: one KAPWR inverter, {case}
.include "{section}"
.include "{netlist}"
.option gmin=1e-15
.temp {temperature}

vvdd vdd 0 dc {vdd}
vin in 0 pwl(0 {from} {start} {from} {end} {to})
xinv in vdd 0 0 vdd vdd out sky130_fd_sc_hd__lpflow_clkinvkapwr_8
cload out 0 {load}

.control
tran {step} {stop} 0 {step}
let half = {vdd} / 2
meas tran in_mid when v(in)=half {in_edge}=1
meas tran out_mid when v(out)=half {out_edge}=1
.endc
.end
