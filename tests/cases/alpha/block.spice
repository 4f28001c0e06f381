* a flat block extraction cut down to a few of its pump nodes and plates
.subckt dickson_pump VDD VSS EN VOUT
X0 n1 ck1 cap_cmim l=36.5u w=36.5u
C0 n1 VSS 20f
C1 n1 VDD 5f
C2 n1 ck2 7f
C3 n2 VSS 12f
C4 ck1 VSS 30f
C5 ck2 VSS 25f
C6 VOUT VSS 16f
C7 ck1 n2 3f
.ends
