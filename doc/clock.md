# Clock

The pump's clock is two cells: `oscillator`, an enable-gated ring, and `clock_driver`, which makes the plate phases CK1 and CK2 and the gate phases G1 and G2 from it. Both are row cells drawn by `pumpgen.primitives.row` from design/oscillator.yaml and design/clock_driver.yaml.

## Oscillator

- The ring is a NAND with EN and four inverters, all sg13_lv with L = 0.61 um, each starved by an NMOS and a PMOS from the bias rails NB and PB. A two-inverter buffer drives CK.
- The bias current is the sum of two sources into one NMOS diode. Two long-channel PMOS in series with their gates at VSS feed a current that falls with temperature. A resistorless self-biased reference (a weak-inversion 1:4 pair over a triode NMOS) feeds one that rises with temperature. The two slopes cancel in part. The mix was chosen from schematic sweeps that are not kept. On the extracted layout the fastest point runs 1.86 times as fast as the slowest (22.65 MHz at the fast cold point against 12.20 MHz at ss_hot).
- Every sg13_lv device sits on VDDL behind an sg13_hv_pmos header that ENB turns off. ENB comes from a small sg13_hv inverter on EN, and an sg13_hv_nmos clamps VDDL to VSS while EN is low.

## Clock driver

The driver was redesigned for the clock cells' own power budget. Every sg13_lv device sits on VDDL behind one sg13_hv_pmos header of 176 um in two halves, and the thin-oxide NWell is tied to VDDL, so nothing thin leaks with EN low.

- Each side has a latch A whose pull-up holds off until the other plate is low, through a long sg13_lv PMOS gated by that plate. That PMOS sets the dead time.
- The plate stage is an sg13_lv inverter (14 um PMOS, 8 um NMOS) with its PMOS and NMOS gates driven apart, so the stage draws no crowbar current. A weak sg13_hv pull-up on the NMOS gate delays the plate's fall after its gate phase ends, which is the falling-edge nesting margin.
- The gate phase rises only once a long sg13_hv sense NMOS sees its plate high, and falls with the clock half. An sg13_lv keeper on each plate raises the sense's trip point at the hot corners.
- With EN low, sg13_lv hold-downs on ENB keep CK1, CK2, G1 and G2 low.

The driver takes 3023 um2. With it and the old oscillator, `signoff sim signoff/dickson_pump.toml clock clock_off` on the extracted layout on 2026-12-24 (the commit that brings this driver in) gave:

| figure | tt | ss_cold | ss_hot | ff_hot | fast cold | limit |
|---|---|---|---|---|---|---|
| frequency (MHz) | 17.41 | 14.49 | 12.27 | 16.20 | 22.70 | 12 to 25 |
| least plate dead time (ns) | 1.90 | 2.80 | 3.00 | 1.23 | 1.19 | at least 1 |
| greatest dead time (% of period) | 3.49 | 4.24 | 3.88 | 2.05 | 2.84 | at most 5 at ss_cold and ss_hot |
| least nesting margin (ns) | 1.32 | 3.20 | 2.15 | 0.62 | 0.74 | at least 0.5 |
| slowest plate edge, 10 to 90 % (ns) | 6.13 | 10.19 | 9.59 | 4.45 | 3.88 | at most 15 |
| own power, both cells (uW) | 39.8 | 20.4 | 22.9 | 60.4 | 66.2 | 30 at tt and ff_hot, 20 at the slow corners |
| VDD current with EN low (nA) | 0.16 | 0.01 | 6.83 | 29.2 | | at most 50 |

The own power is the clock bench's VDD power less (C1 + C2)*Vdd^2*f, the energy that its two 8.05 pF plate loads take, over the same whole periods. The old oscillator draws about 18 uW of it at tt and 35 uW at ff_hot (a scratch bench with the oscillator alone), so the driver takes about 21 uW at tt and 25 uW at ff_hot. The oscillator's redesign is still open. With the first driver at tt, the same run printed 493.26 uW over the window and 17.357 MHz, and 493.26 uW less 16.1 pF * 1.44 V^2 * 17.357 MHz = 402.40 uW is 90.86 uW, the own power that the post script printed.

The sections below describe the first driver and its results, which this one replaces.

## First clock driver

- An input inverter and a cross-coupled NOR latch make the non-overlap. Each side has a delay chain A, D (L = 6 um), tap X, E (L = 2.5 um), tap XD, and XD feeds the other NOR.
- The plate phase is OR(X, XD) gated with EN, made by an sg13_hv OAI gate and a final sg13_hv inverter of 100 um each side. It rises with X and falls with XD.
- The gate phase is AND(X, S, EN), where S is the plate itself sensed by an sg13_hv inverter with a raised threshold. A gate phase therefore rises only once its plate is high, at every corner, and falls with X, one E delay before the plate falls.
- With EN low, sg13_hv hold-downs on ENB keep CK1, CK2, G1 and G2 low, so every pump switch blocks. Every path from VDD to VSS then runs through an off sg13_hv device.

## Results

Figures are from `signoff run signoff/dickson_pump.toml` on 2026-12-23, on the extracted layout with the bench's 8 pF plate loads (benches/clock.sp and benches/clock_off.sp). The fast cold point is ff, 1.32 V, -40 C.

| figure | tt | ss_cold | ss_hot | ff_hot | fast cold | row |
|---|---|---|---|---|---|---|
| frequency (MHz) | 17.36 | 14.53 | 12.20 | 16.15 | 22.65 | 12 to 25 |
| least plate dead time (ns) | 2.03 | 2.56 | 2.84 | 2.26 | 1.40 | at least 1 |
| greatest dead time (% of period) | 3.66 | 4.20 | 3.67 | 3.71 | 3.26 | at most 5 at ss_cold and ss_hot |
| least nesting margin (ns) | 1.35 | 1.66 | 1.37 | 0.95 | 0.64 | at least 0.5 |
| slowest plate edge, 10 to 90 % (ns) | 5.88 | 12.54 | 9.33 | 3.91 | 3.55 | at most 15 |
| EN to first full plate edge (ns) | 11.9 | 43.0 | 19.9 | 8.3 | 7.0 | at most 500 |
| VDD power running (uW) | 492 | 322 | 281 | 587 | 785 | at most 1000 |
| VDD current with EN low (nA) | | | | 44.4 | | at most 50 |

The fast cold column comes from `signoff sim signoff/dickson_pump.toml clock` on the same layout, which runs the same bench at that point. The disabled current is 44.4 nA at ff_hot and under 0.01 nA at the cold corners.

The running power is mostly 2*C*Vdd^2*f into the bench's grounded 8 pF plates (400 uW at tt). In the pump the plate charge moves the pump node, so this figure is not the driver's share of the pump's input power, which the load bench will give.

## Open points

- The tt frequency misses the 18 to 22 MHz aim. The ceiling at the fast cold point (22.65 MHz against 25) leaves little room to raise it, and the floor at ss_hot (12.20 MHz against 12) none to lower it.
- The plate rise is slow at the slow corners (12.5 ns at ss_cold). A wider plate PMOS would leak more than the 50 nA that DR2 allows with EN low, and a stacked enable PMOS is the next step.
- The schematic alone runs near 29 MHz, because its wiring capacitance is missing, and its on margin at tt is then 0.36 ns. The driver is sized for the extracted layout, and the test that holds the schematic to 0.5 ns stays in as a strict xfail.
- The cells are long (driver 8992 um2, oscillator 4375 um2), and the block will need them under the MIM arrays to meet its area row.
