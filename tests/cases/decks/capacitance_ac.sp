* second simulation: small-signal input capacitance of {cell} over the input's swing
.include "{section}"
.include "{netlist}"
.option gmin={gmin}
.temp {temperature}

{supplies}
{instances}

.control
ac lin 1 1meg 1meg
{prints}
.endc
.end
