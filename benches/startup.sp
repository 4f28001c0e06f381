Dickson pump start-up: every pump node at 0 V, EN rising at 100 ns, rated load
VDD vdd 0 {vdd}
VEN en 0 PWL(0 0 100n 0 101n {vdd})
XDUT vdd 0 en vout dickson_pump
IL vout 0 {iload}
CL vout 0 {cload}

.ic v(xdut.n1)=0 v(xdut.n2)=0 v(vout)=0

.control
set num_threads=1

* The run ends soon after VOUT passes the 2.5 V of the row
stop when v(vout) > 2.7
tran 0.2n 6u
wrdata startup_waves.txt v(en) v(vout)
.endc
.end
