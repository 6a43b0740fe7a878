* spare-corner cell bench: {cell} driving {pin}
.lib "{models}" {process}
.include "{netlist}"

* supplies, one source per pg pin, each set by alter before a run
{supplies}

* inputs, each set by alter before a run: dc for an operating point, pwl for a transient
{inputs}

* time step breakpoints on nodes of their own, pwl sources at 0 V set by alter before every run
{breakpoints}

xcell {ports} {cell}
cload {pin} 0 0

* a latch's stored value, for its leakage states, and nothing otherwise
{nodeset}

.end
