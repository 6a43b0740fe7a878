* spare-corner path bench: {top}
.lib "{models}" {process}
.include "{netlist}"

* the corner's supply, every power and well pin of every cell, set by alter before a run
vsupply supply 0 dc 0

* inputs, each set by alter before a run: the timed one by pwl, the held ones at a rail
{inputs}

{instances}
* a load on every net a cell drives, set by alter before a run
{loads}
.end
