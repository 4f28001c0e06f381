* a flat extraction with a line that is no element
.subckt dickson_pump VDD VSS EN VOUT
X0 n1 gate1 VDD well1 sg13_hv_pmos w=3u l=0.45u
?? n1 gate1
.ends
