* a stage whose extraction lost its well port
.subckt no_well IN OUT G PD PDS PU VSS
Cw0 OUT VSS 2f
.ends no_well
