* hand-written stage: the switch's node OUT with its well, a gate and a pull-down phase
.subckt stage IN OUT G PD PDS PU WELL VSS
Cw0 OUT VSS 2f
Cw1 WELL VSS 3e-15
Cw2 IN OUT 5f
Cw3 IN WELL
+ 1f
Cw4 G OUT 4f
Cw5 OUT PD 0.5f
Cw6 G VSS 7f
.ends stage
