* a block's schematic, which holds its cells rather than their devices
.subckt dickson_pump VDD VSS EN VOUT
Xstage1 VDD N1 GATE1 G2 VSS G2 WELL1 VSS stage1
.ends dickson_pump
