* latch pulse check: {cell} {case}
.include "{section}"
.include "{netlist}"
.option gmin=1e-15
.temp {temperature}

vvpwr VPWR 0 dc {vdd}
vvpb VPB 0 dc {vdd}
vvgnd VGND 0 dc 0
vvnb VNB 0 dc 0

* store the old value, move D to the new one, then pulse SLEEP_B high
vd D 0 pwl(0 {data_from} {data_start} {data_from} {data_end} {data_to})
vsleep SLEEP_B 0 pwl(0 {vdd} {close_start} {vdd} {close_end} 0 {rise_start} 0 {rise_end} {vdd} {fall_start} {vdd} {fall_end} 0)

xcell D SLEEP_B VGND VNB VPB VPWR Q {cell}
cload Q 0 {load}

.control
save v(d) v(sleep_b) v(q)
tran {step} {stop} 0 {step}
let half = {vdd} / 2

let q_end = v(q)[length(v(q)) - 1]
print q_end

* stored value just before the pulse
meas tran q_held find v(q) at={held_at}

* pulse width between its 50% points
meas tran pulse_start when v(sleep_b)=half rise=1
meas tran pulse_end when v(sleep_b)=half fall=2
let pulse_width = pulse_end - pulse_start
print pulse_width
.endc
.end
