* model section check: {cell} at {process}, {temperature} C
{model_line}
.include "{netlist}"
.option gmin=1e-15
.temp {temperature}

vvdd vdd 0 dc {vdd}
vin in 0 pwl(0 {vdd} 1n {vdd} 1.2n 0)
xinv in vdd 0 0 vdd vdd out {cell}
cload out 0 2f

.control
set numdgt=15
op
print i(vvdd)
tran 2p 3n
let supply = mean(i(vvdd))
let late = v(out)[length(v(out)) - 1]
let early = v(out)[length(v(out)) / 2]
print supply
print late
print early
.endc
.end
