Dickson pump disabled: operating point with EN low and no load
VDD vdd 0 {vdd}
VEN en 0 0
XDUT vdd 0 en vout dickson_pump
CL vout 0 {cload}

* The disabled thin-oxide nodes are held only by leakage, and at ss_cold the operating point
* does not converge without a shunt. 1e14 ohm adds 12 fA for each node at VDD.
.options abstol=1e-15 rshunt=1e14

.control
set num_threads=1
op
let ivdd_na = -1e9 * i(vdd)
echo "ivdd_na = $&ivdd_na"
.endc
.end
