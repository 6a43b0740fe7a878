* second simulation: charge into pin A of {cell} between the input's slew threshold crossings
.include "{section}"
.include "{netlist}"
.option gmin={gmin} method=gear reltol=1e-4
.temp {temperature}

{supplies}
vA A 0 pwl(0 {start} {ramp_start} {start} {ramp_end} {end} 1 {end})
{instances}

.control
tran {step} {stop} 0 {step}
meas tran first when v(A)={low} {direction}=1
meas tran second when v(A)={high} {direction}=1
meas tran charge integ i(vA) from=$&first to=$&second
echo charge = $&charge
.endc
.end
