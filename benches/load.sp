load of the Dickson pump: rated load, steady state over whole clock periods
.csparam iload={iload}
.csparam rail={vdd}
VDD vdd 0 {vdd}
VEN en 0 PWL(0 0 100n 0 101n {vdd})

XDUT vdd 0 en vout dickson_pump

* LOAD
IL vout 0 {iload}
CL vout 0 {cload}

* Pump nodes start at their levels just before a CK1 rise, VOUT raised by the droop while EN is low,
* so the run only has to settle the last few percent.
.ic v(xdut.n1)={vdd-0.05} v(xdut.n2)={3.3*vdd-1.93} v(vout)={min(4.5*vdd-2.16, 3.3*vdd-0.72)} v(xdut.boot)={vdd}

.control
set num_threads=1
tran 0.1n 4.5u
wrdata load_waves.txt v(vout) v(vdd) i(vdd) v(xdut.ck1)
.endc
.end
