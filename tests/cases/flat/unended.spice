* a flat extraction cut off before its end
.subckt dickson_pump VDD VSS EN VOUT
X0 n1 gate1 VDD well1 sg13_hv_pmos w=3u l=0.45u
