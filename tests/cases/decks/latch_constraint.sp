* latch check: {cell} {case}
.include "{section}"
.include "{netlist}"
.option gmin=1e-15
.temp {temperature}

vvpwr VPWR 0 dc {vdd}
vvpb VPB 0 dc {vdd}
vvgnd VGND 0 dc 0
vvnb VNB 0 dc 0

* inputs as straight ramps
vd D 0 pwl(0 {data_from} {data_start} {data_from} {data_end} {data_to})
vsleep SLEEP_B 0 pwl(0 {vdd} {enable_start} {vdd} {enable_end} {enable_to})

xcell D SLEEP_B VGND VNB VPB VPWR Q {cell}
cload Q 0 {load}

.control
save v(d) v(sleep_b) v(q)
tran {step} {stop} 0 {step}
let half = {vdd} / 2

* Print Q's extremes and end value on every run, because a missing q_mid must be told apart from a lost figure
let q_max = vecmax(v(q))
let q_min = vecmin(v(q))
let q_end = v(q)[length(v(q)) - 1]
print q_max
print q_min
print q_end

* crossings of half the supply
meas tran data_mid when v(d)=half {edge}=1
meas tran q_mid when v(q)=half {edge}=1
.endc
.end
