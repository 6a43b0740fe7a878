* spare-corner cell bench: {cell} driving {pin}
.lib "{models}" {process}
.include "{netlist}"

* supplies, one source per pg pin, each set by alter before a run
{supplies}

* inputs, each set by alter before a run: dc for an operating point, pwl for a transient
{inputs}

* time step breakpoints on a node of their own, a pwl at 0 V set by alter before every run
vbreak breakpoints 0 dc 0 pwl(0 0 1 0)

xcell {ports} {cell}
cload {pin} 0 0

* a latch's stored value, for its leakage states, and nothing otherwise
{nodeset}

.end
