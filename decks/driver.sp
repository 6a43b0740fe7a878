* spare-corner driver bench: {driver} driving pin {driven} of {cell}, whose {pin} is loaded
.lib "{models}" {process}
.include "{netlist}"

* supplies, one source per pg pin of the cell, each set by alter before a run; the driver shares them
{supplies}

* the cell's other inputs, each set by alter before a run: dc for the operating point, pwl held
{inputs}

* the driver: its input set by alter before a run, its output on the driven pin with a capacitor
vdrive drive 0 dc 0 pwl(0 0 1 0)
xdriver {driver_ports} {driver}
cdrive {driven} 0 0

* time step breakpoints on nodes of their own, pwl sources at 0 V set by alter before every run
{breakpoints}

xcell {ports} {cell}
cload {pin} 0 0

* a latch's stored value, when the driven edge needs one
{nodeset}

.end
