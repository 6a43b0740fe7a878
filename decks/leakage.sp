* spare-corner leakage bench: {cell}
.lib "{models}" {process}
.include "{netlist}"

* supplies, one source per pg pin
{supplies}

* inputs held at one state
{inputs}

xcell {ports} {cell}

.end
