* a capacitor value that is no number
.subckt garbled IN OUT G PD PDS PU WELL VSS
Cw0 OUT VSS 2f
Cw1 WELL VSS 3 femto
.ends garbled
