* spare-corner cell bench: {cell} driving {pin}
.lib "{models}" {process}
.include "{netlist}"

* supplies, one source per pg pin, each set by alter before a run
{supplies}

* inputs, each set by alter before a run: dc for an operating point, pwl for a transient
{inputs}

xcell {ports} {cell}
cload {pin} 0 0

* a latch's stored value, for its leakage states, and nothing otherwise
{nodeset}

.end
