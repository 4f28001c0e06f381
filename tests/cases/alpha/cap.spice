* hand-written capacitor array of one unit, substrate untied as Magic writes it
.subckt cap TOP BOT
X0 TOP BOT cap_cmim l=36.5u w=36.5u
Cw0 BOT TOP 10f
Cw1 BOT untied_substrate 50f
Cw2 TOP untied_substrate 10f
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends cap
