* second simulation: average supply power of {cell} held at one state
.include "{section}"
.include "{netlist}"
.option gmin={gmin}
.temp {temperature}

{supplies}
{inputs}

xcell {ports} {cell}

.control
tran 1n 1u 0 10n
let power = {power}
meas tran average avg power from=0.5u to=1u
.endc
.end
