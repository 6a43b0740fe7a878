* Parameters of section one
.param one_length=0.15
