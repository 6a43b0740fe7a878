* second simulation: {driver} driving {cell} pin A through a capacitor, from a straight ramp
.include "{section}"
.include "{netlist}"
.option gmin={gmin} method=gear reltol=1e-4
.temp {temperature}

{supplies}
vdrive drive 0 pwl(0 {start} {ramp_start} {start} {ramp_end} {end} 1 {end})
{instances}

.control
tran {step} {stop} 0 {step}
meas tran t20 when v(a)={low} {direction}=1
meas tran t50 when v(a)={half} {direction}=1
meas tran t80 when v(a)={high} {direction}=1
echo slew = $&t80 $&t20
let slew = t80 - t20
let half = t50 - t20
echo transition = $&slew
echo mid = $&half
.endc
.end
