* dickson_pump, as Magic writes a flat extraction, cut down to the pieces the tests read
.subckt dickson_pump VDD VSS EN VOUT
X0 n1 gate1 VDD well1 sg13_hv_pmos ad=1p pd=4u as=1p ps=4u w=3u l=0.45u pre_layout=0
X1 VDD gate1 n1 well1 sg13_hv_pmos ad=1p pd=4u as=1p ps=4u w=3u l=0.45u pre_layout=0
X2 well1 gate1 VDD well1 sg13_hv_pmos ad=1p pd=4u as=1p ps=4u w=1u l=0.45u pre_layout=0
X3 n1 ck1 cap_cmim l=36.5u w=36.5u
X4 xstage2_cas
+ xstage2_cg n2 VSS sg13_hv_nmos w=2u l=0.45u
C0 n1 VSS 12.5f
.ends
