* spare-corner device bench: {process}
.lib "{models}" {process}

* gate and drain drives; pfets see their mirror image below ground
vgs gate 0 0
vds drain 0 0
egate gate_p 0 gate 0 -1
edrain drain_p 0 drain 0 -1

* devices, each behind its own drain probe, source and body at ground
{devices}

.end
