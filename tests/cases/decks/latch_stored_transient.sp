* latch stored state by transient: {cell} holding {stored} with D at {data}
.include "{section}"
.include "{netlist}"
.option gmin=1e-15 method=gear
.temp {temperature}

vvpwr VPWR 0 dc {vdd}
vvpb VPB 0 dc {vdd}
vvgnd VGND 0 dc 0
vvnb VNB 0 dc 0

* open with D at the stored value, close at 1 ns, then hold long enough for every node to settle
vd D 0 dc {data}
vsleep SLEEP_B 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)

xcell D SLEEP_B VGND VNB VPB VPWR Q {cell}

.control
tran 1n 20u
let power = -{vdd} * (i(vvpwr) + i(vvpb)) + 0 * (i(vvgnd) + i(vvnb))
meas tran average avg power from=18u to=20u
let q_end = v(q)[length(v(q)) - 1]
print q_end
.endc
.end
