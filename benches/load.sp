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
* The slow corners need a longer run for the same number of periods.
let stop_time = 1.65e-6
if rail < 1.1
  let stop_time = 2.15e-6
end
tran 0.2n $&stop_time

* WINDOW OF EIGHT WHOLE PERIODS
meas tran supply find v(vdd) at=1n
let half = supply / 2
meas tran start when v(xdut.ck1)=$&half rise=16
meas tran stop when v(xdut.ck1)=$&half rise=24
let span = stop - start

* OUTPUT
meas tran vout_avg avg v(vout) from=$&start to=$&stop
meas tran vout_max max v(vout) from=$&start to=$&stop
meas tran vout_min min v(vout) from=$&start to=$&stop

* POWER
let pvdd = -v(vdd) * i(vdd)
let qvdd = -i(vdd)
let pvout = v(vout) * iload
meas tran energy_in integ pvdd from=$&start to=$&stop
meas tran charge_in integ qvdd from=$&start to=$&stop
meas tran energy_out integ pvout from=$&start to=$&stop

* FIGURES
let vout_v = vout_avg
let ripple_mv = 1e3 * (vout_max - vout_min)
let pin_uw = 1e6 * energy_in / span
let pin_dc_uw = 1e6 * supply * charge_in / span
let pout_uw = 1e6 * energy_out / span
let efficiency_pct = 100 * pout_uw / pin_uw
let freq_mhz = 8 / span / 1e6
echo "vout_v = $&vout_v"
echo "ripple_mv = $&ripple_mv"
echo "pin_uw = $&pin_uw"
echo "pin_dc_uw = $&pin_dc_uw"
echo "pout_uw = $&pout_uw"
echo "efficiency_pct = $&efficiency_pct"
echo "freq_mhz = $&freq_mhz"
.endc
.end
