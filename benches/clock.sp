clock of the Dickson pump: oscillator and clock driver with plate and gate loads
VDD vdd 0 {vdd}
VEN en 0 PWL(0 0 100n 0 101n {vdd})

XOSC vdd 0 en ck oscillator
XDRV vdd 0 en ck ck1 ck2 g1 g2 clock_driver

* LOADS
CPLATE1 ck1 0 8p
CWIRE1 ck1 0 0.05p
CPLATE2 ck2 0 8p
CWIRE2 ck2 0 0.05p
CGATE1 g1 0 0.2p
CGATE2 g2 0 0.2p

.control
set num_threads=1
tran 50p 1.6u 0 50p
wrdata clock_waves.txt v(ck1) v(ck2) v(g1) v(g2) v(en)
wrdata clock_supply.txt i(vdd)

* PLATE LOADS, FOR THE CLOCK CELLS' OWN POWER
let plate_load_pf = 1e12 * (@cplate1[capacitance] + @cwire1[capacitance] + @cplate2[capacitance] + @cwire2[capacitance])
echo "plate_load_pf = $&plate_load_pf"

* POWER OVER TEN WHOLE PERIODS
meas tran supply find v(vdd) at=1n
let half = supply / 2
meas tran start when v(ck1)=$&half rise=6
meas tran stop when v(ck1)=$&half rise=16
let pvdd = -v(vdd) * i(vdd)
meas tran energy integ pvdd from=$&start to=$&stop
let pvdd_uw = 1e6 * energy / (stop - start)
echo "pvdd_uw = $&pvdd_uw"
.endc
.end
