* spare-corner timing bench: {cell} from {related_pin} to {pin}
.lib "{models}" {process}
.include "{netlist}"

* supplies, one source per pg pin
{supplies}

* switching input and side inputs
{inputs}

xcell {ports} {cell}
cload {pin} 0 {load}

.end
