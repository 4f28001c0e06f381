# Clock

The pump's clock is two cells: `oscillator`, an enable-gated ring, and `clock_driver`, which makes the plate phases CK1 and CK2 and the gate phases G1 and G2 from it. Both are row cells drawn by `pumpgen.layout.row` from design/oscillator.yaml and design/clock_driver.yaml.

## Oscillator

The oscillator is a current-starved ring on a beta-multiplier reference. It takes 2831 um2.

- The ring is five sg13_lv inverters with their switches (W = 1 um, L = 0.13 um) at the rails and their starve devices at the output, two fingers each (PMOS W = 1 um, L = 1 um; NMOS W = 2 um, L = 2 um). With the switch at the rail, the node between switch and starve device can't share its charge onto the output, so the ring follows its bias current.
- The bias is a PMOS beta multiplier: a 1:16 pair of sg13_lv PMOS over a long sg13_lv PMOS (L = 7.9 um) with its gate at VSS, which sets the current. Its NMOS and PMOS diodes bias the starve devices directly, so there are only two static branches. An NMOS on ENB pulls PB low at enable, so the reference starts.
- CK is driven by an sg13_lv inverter whose gates come from two sg13_hv sense inverters on the last ring node, one that switches low and one that switches high. The output NMOS is then off before the PMOS turns on and the other way round, so the output draws no crossover current.
- Every sg13_lv device sits on VDDL behind an sg13_hv_pmos header that ENB turns off. ENB comes from a small sg13_hv inverter on EN, and an sg13_hv_nmos clamps VDDL to VSS while EN is low, so the ring stops with CK low.

Under mismatch the clock's frequency follows the reference current, and that current follows the NMOS mirror of the multiplier (ref_n and ref_mirror), which sets the current ratio of its loop. ref_n also biases every NMOS starve device. The mirror and the NMOS starve devices are therefore 2 um by 2 um, four times the area of the other bias devices, and the 1:16 pair halves the weight of every ratio error against a 1:4 pair, because the errors enter through ln K. The 2 um NMOS starve devices load the ring nodes more, which the shorter triode makes up. At ss_cold the clock bench's 10 mismatch samples run from 12.36 to 14.05 MHz against 12.78 MHz nominal, and every plate pulse carries its gate phase (row gate_every_pulse_mc). The ring tracks its bias closely, so the spread over corners comes from the reference, whose current rises from ss to ff with VDD. The fast cold point runs 1.76 times as fast as ss_cold.

## Clock driver

The driver was redesigned for the clock cells' own power budget. Every sg13_lv device sits on VDDL behind one sg13_hv_pmos header of 176 um in two halves, and the thin-oxide NWell is tied to VDDL, so nothing thin leaks with EN low.

- Each side has a latch A whose pull-up holds off until the other plate is low, through a long sg13_lv PMOS gated by that plate. That PMOS sets the dead time.
- The plate stage is an sg13_lv inverter (14 um PMOS, 8 um NMOS) with its PMOS and NMOS gates driven apart, so the stage draws no crowbar current. A weak sg13_hv pull-up on the NMOS gate delays the plate's fall after its gate phase ends, which is the falling-edge nesting margin.
- The gate phase rises only once a long sg13_hv sense NMOS sees its plate high, and falls with the clock half. An sg13_lv keeper on each plate raises the sense's trip point at the hot corners.
- In each gate-phase stack the sense PMOS sits on VDDL and the clock PMOS drives the gate phase. The node between them then stays at VDDL, instead of being charged and emptied every period.
- With EN low, sg13_lv hold-downs on ENB keep CK1, CK2, G1 and G2 low.

The driver takes 3023 um2.

## Results

`signoff run signoff/dickson_pump.toml` on 2026-12-25, on the extracted cells with the K = 16 reference, gave the figures below (run A of runs/2026-12-25-mismatch.md). The fast cold point is ff at 1.32 V and -40 C.

| figure | tt | ss_cold | ss_hot | ff_hot | fast cold | limit |
|---|---|---|---|---|---|---|
| frequency (MHz) | 17.25 | 12.78 | 12.53 | 18.21 | 22.50 | 12 to 25 |
| least plate dead time (ns) | 1.89 | 2.78 | 2.97 | 1.22 | 1.18 | at least 1 |
| greatest dead time (% of period) | 3.57 | 3.87 | 4.10 | 2.37 | 2.90 | at most 5 at ss_cold and ss_hot |
| least nesting margin (ns) | 1.21 | 2.99 | 1.95 | 0.65 | 0.67 | at least 0.5 |
| plate pulses without their gate phase | 0 | 0 | 0 | 0 | 0 | 0 |
| slowest plate edge, 10 to 90 % (ns) | 6.15 | 10.22 | 9.62 | 4.46 | 3.89 | at most 15 |
| EN to first full plate edge (ns) | 12.1 | 19.9 | 20.8 | 9.0 | 7.4 | at most 500 |
| own power, both cells (uW) | 32.7 | 19.2 | 19.2 | 46.1 | 52.4 | 30 at tt and ff_hot, 20 at the slow corners |
| VDD current with EN low (nA) | 0.16 | 0.01 | 8.52 | 31.5 | | at most 50 |

Under mismatch at ss_cold (10 samples) the clock runs from 12.36 to 14.05 MHz, the least nesting margin lies between 2.68 and 3.13 ns, and no plate pulse loses its gate phase.

The own power is the clock bench's VDD power less (C1 + C2)*Vdd^2*f, the energy that its two 8.05 pF plate loads take, over the same whole periods. It still holds the energy of the bench's 0.2 pF loads on G1 and G2, 2 x 0.2 pF x Vdd^2 x f or 9.9 uW at tt and 12.7 uW at ff_hot, which the block's budget counts with the switches' gate charge, so the row is stricter than the budget by that much. With the first driver at tt, the run printed 493.26 uW over the window and 17.357 MHz, and 493.26 uW less 16.1 pF * 1.44 V^2 * 17.357 MHz = 402.40 uW is 90.86 uW, the own power that the post script printed.

The own-power row of the slow corners is met. At tt the cells draw 32.7 uW and at ff_hot 46.1 uW against 30 uW. The driver's draw rises about 1.2 uW for each MHz, and the reference's current rises from ss to ff with VDD, so the ring runs 1.45 times as fast at ff_hot as at ss_hot. Meeting the row there needs a reference that holds ff_hot to about 1.3 times ss_hot. The oscillator takes 2831 um2 against its 1500 um2 row. Its PMOS row holds the 16 fingers of the wide reference PMOS and the 7.9 um triode, and the row generator draws no finger under 1 um. The clock cells together take 5939 um2, under the MIM arrays of the block.

In the block the clock runs slower than on this bench, because the stage capacitors lie over the clock cells and their plates add capacitance to the ring. The block's load bench measured 16.54 MHz at tt, 12.03 MHz at ss_cold, 11.99 MHz at ss_hot and 17.30 MHz at ff_hot in the same run. The frequency rows hold the cells alone.

### Oscillator designs tried

Four designs were taken to the extracted layout against the budget. The figures are the oscillator's own draw at ff_hot from scratch benches with 43 fF on CK.

| design | ff_hot draw (uW) | spread, fastest over slowest | why it was left |
|---|---|---|---|
| old: NAND and four inverters, mixed references | 35.3 | 1.86 | draw, and 4396 um2 |
| three stages on a beta multiplier, long PMOS of L = 10 um | stops at ff_hot | 1.54 without ff_hot | the ring settles at mid-rail at ff_hot, CK duty 37 % at ss_cold |
| five stages on a 1:4 beta multiplier of 1 um devices, long PMOS of L = 6.8 um | 12.5 | 1.85 | a frequency deviation of 15 % (one sigma, 10 samples) under mismatch at ss_cold, and lost gate phases |
| five stages on a 1:16 beta multiplier with 2 um NMOS bias devices, long PMOS of L = 7.9 um | 13.9 | 1.80 | kept |

A five-stage ring of 0.5 um fingers on the schematic gave 4.6 uW at ff_hot and a spread of 1.62, but the row generator can't draw it. Rings of sg13_hv NMOS and sg13_lv PMOS without bias spread 3.8. Self-biased references with a triode resistor, and an Oguey-type reference, had several operating points or ran away.

### Where the driver's own power goes

With the old oscillator, a scratch bench put the oscillator on a supply of its own and fed every device of the extracted driver through its own 0 V source, so that each group's share is its pull-up's charge times VDD over the same whole periods. The groups are named by the node that their pull-ups charge.

| group, uW | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| gate phases G1 and G2 (the bench's 0.2 pF loads take 10.0, 6.8, 5.7 and 11.3) | 10.65 | 7.16 | 6.08 | 12.17 |
| plate parasitics beyond the 8.05 pF loads | 3.60 | 1.48 | 2.02 | 4.63 |
| plate stage gate drive (PG and NG) | 2.61 | 1.70 | 1.46 | 3.17 |
| latches with their long PMOS | 1.90 | 1.17 | 1.04 | 2.27 |
| sense nodes and keepers | 0.81 | 0.51 | 0.46 | 1.11 |
| clock inverter (CKB) | 0.85 | 0.55 | 0.48 | 1.20 |
| header gate and enable inverter | 0.00 | 0.00 | 0.00 | 0.00 |
| driver total | 20.42 | 12.57 | 11.54 | 24.55 |

The plate stage draws no crowbar current of note, and the sense's keeper fights its NMOS for about 0.8 uW at ff_hot and 0.1 uW at ss_cold. Wiring is about 4 uW of the ff_hot total. Each plate carries about 23 fF of extracted wiring, 12 fF of it to VDDL and VSS. With EN high and the clock stopped, the driver leaks 0.39 uA at ff_hot (0.5 uW), mostly through the off plate devices. The own-power figure counts any shortfall of the plate swing as a saving, about 1.3 uW for each per cent of swing on one plate at ss_cold, so a smaller plate PMOS looks cheaper than it is.

At ss_cold each gate phase rises only once the long sg13_hv sense NMOS has pulled its node down, 5.8 ns after its plate reaches 90 %, and the plate itself rises only after the other plate has fallen behind the weak sg13_hv pull-up on its NMOS gate. A half period must hold that whole chain, about 28 ns at ss_cold, so the clock there must stay under about 16 MHz. On the block, where the lift and bootstrap capacitors load G1 and G2, a scratch reading of the load bench's waves of run A of runs/2026-12-25-mismatch.md with pumpgen.measure.clock finds every gate phase at full swing at ss_cold, in the nominal run and in its 10 mismatch samples, with least margins of 6.5 ns on the rising side and 1.35 ns on the falling side. No row holds the block's gate phases. The sense can't be made faster there without breaking the 0.5 ns margin at ff_hot: at L = 3 um instead of 4 um it gives 4.0 ns at ss_cold but 0.36 ns at ff_hot (scratch edit of the extracted driver). In another netlist edit of the extracted driver, 5 um gate-phase PMOS and a 1 x 2 um sg13_lv pull-up in place of the sg13_hv one raised G1 into 0.5 pF at ss_cold, at 1.4 uW more at ff_hot and with the falling-edge margin into 0.5 pF down to 0.44 ns, so it was left out.

The sections below describe the first driver and its results, which this one replaces.

## First clock driver

- An input inverter and a cross-coupled NOR latch make the non-overlap. Each side has a delay chain A, D (L = 6 um), tap X, E (L = 2.5 um), tap XD, and XD feeds the other NOR.
- The plate phase is OR(X, XD) gated with EN, made by an sg13_hv OAI gate and a final sg13_hv inverter of 100 um each side. It rises with X and falls with XD.
- The gate phase is AND(X, S, EN), where S is the plate itself sensed by an sg13_hv inverter with a raised threshold. A gate phase therefore rises only once its plate is high, at every corner, and falls with X, one E delay before the plate falls.
- With EN low, sg13_hv hold-downs on ENB keep CK1, CK2, G1 and G2 low, so every pump switch blocks. Every path from VDD to VSS then runs through an off sg13_hv device.

## Results

Figures are from `signoff run signoff/dickson_pump.toml` on 2026-12-23, on the extracted layout with the bench's 8 pF plate loads (benches/clock.sp and benches/clock_off.sp). The fast cold point is ff, 1.32 V, -40 C.

| figure | tt | ss_cold | ss_hot | ff_hot | fast cold | limit |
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
- The cells are long (driver 8992 um2, oscillator 4375 um2), and the block will need them under the MIM arrays to meet its area limit.
