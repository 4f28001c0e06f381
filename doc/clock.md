# Clock

The pump's clock is two cells: `oscillator`, an enable-gated ring, and `clock_driver`, which makes the plate phases CK1 and CK2 and the gate phases G1 and G2 from it. Both are row cells drawn by `pumpgen.layout.row` from design/oscillator.yaml and design/clock_driver.yaml.

## Oscillator

The oscillator was redesigned for the clock cells' power and area budgets. It takes 1986 um2.

- The ring is five sg13_lv inverters with their switches (W = 1 um, L = 0.13 um) at the rails and their starve devices (W = 1 um, L = 1 um, two fingers) at the output. With the switch at the rail, the node between switch and starve device can't share its charge onto the output, so the ring follows its bias current.
- The bias is a PMOS beta multiplier: a 1:4 pair of sg13_lv PMOS over a long sg13_lv PMOS with its gate at VSS, which sets the current. Its NMOS and PMOS diodes bias the starve devices directly, so there are only two static branches. An NMOS on ENB pulls PB low at enable, so the reference starts.
- CK is driven by an sg13_lv inverter whose gates come from two sg13_hv sense inverters on the last ring node, one that switches low and one that switches high. The output NMOS is then off before the PMOS turns on and the other way round, so the output draws no crossover current.
- Every sg13_lv device sits on VDDL behind an sg13_hv_pmos header that ENB turns off. ENB comes from a small sg13_hv inverter on EN, and an sg13_hv_nmos clamps VDDL to VSS while EN is low, so the ring stops with CK low.

The old oscillator, a NAND and four inverters starved from a mix of two references, drew about 18 uW at tt and 35 uW at ff_hot and took 4396 um2. Its fast cold point ran 1.86 times as fast as ss_hot. The new ring tracks its bias closely, so the spread now comes from the reference, whose current rises from ss to ff with VDD. The fast cold point runs 1.84 times as fast as ss_cold.

## Clock driver

The driver was redesigned for the clock cells' own power budget. Every sg13_lv device sits on VDDL behind one sg13_hv_pmos header of 176 um in two halves, and the thin-oxide NWell is tied to VDDL, so nothing thin leaks with EN low.

- Each side has a latch A whose pull-up holds off until the other plate is low, through a long sg13_lv PMOS gated by that plate. That PMOS sets the dead time.
- The plate stage is an sg13_lv inverter (14 um PMOS, 8 um NMOS) with its PMOS and NMOS gates driven apart, so the stage draws no crowbar current. A weak sg13_hv pull-up on the NMOS gate delays the plate's fall after its gate phase ends, which is the falling-edge nesting margin.
- The gate phase rises only once a long sg13_hv sense NMOS sees its plate high, and falls with the clock half. An sg13_lv keeper on each plate raises the sense's trip point at the hot corners.
- In each gate-phase stack the sense PMOS sits on VDDL and the clock PMOS drives the gate phase. The node between them then stays at VDDL, instead of being charged and emptied every period.
- With EN low, sg13_lv hold-downs on ENB keep CK1, CK2, G1 and G2 low.

The driver takes 3023 um2.

## Results

`signoff run signoff/dickson_pump.toml` on 2026-12-24, on the extracted cells of the commit that brings in the new oscillator, gave the figures below (run A of runs/2026-12-24-clock-budget.md). The fast cold point is ff at 1.32 V and -40 C.

| figure | tt | ss_cold | ss_hot | ff_hot | fast cold | limit |
|---|---|---|---|---|---|---|
| frequency (MHz) | 18.02 | 12.67 | 13.39 | 19.23 | 23.28 | 12 to 25 |
| least plate dead time (ns) | 1.88 | 2.77 | 2.96 | 1.22 | 1.17 | at least 1 |
| greatest dead time (% of period) | 3.61 | 3.71 | 4.23 | 2.44 | 2.91 | at most 5 at ss_cold and ss_hot |
| least nesting margin (ns) | 1.25 | 3.10 | 2.03 | 0.68 | 0.70 | at least 0.5 |
| slowest plate edge, 10 to 90 % (ns) | 6.13 | 10.19 | 9.59 | 4.45 | 3.88 | at most 15 |
| EN to first full plate edge (ns) | 12.0 | 19.7 | 20.7 | 14.6 | 9.3 | at most 500 |
| own power, both cells (uW) | 28.9 | 16.0 | 17.2 | 42.1 | 46.4 | 30 at tt and ff_hot, 20 at the slow corners |
| VDD current with EN low (nA) | 0.16 | 0.01 | 6.33 | 28.2 | | at most 50 |

The own power is the clock bench's VDD power less (C1 + C2)*Vdd^2*f, the energy that its two 8.05 pF plate loads take, over the same whole periods. It still holds the energy of the bench's 0.2 pF loads on G1 and G2, 2 x 0.2 pF x Vdd^2 x f or 10.4 uW at tt and 13.4 uW at ff_hot, which the block's budget counts with the switches' gate charge, so the row is stricter than the budget by that much. With the first driver at tt, the run printed 493.26 uW over the window and 17.357 MHz, and 493.26 uW less 16.1 pF * 1.44 V^2 * 17.357 MHz = 402.40 uW is 90.86 uW, the own power that the post script printed.

Both own-power rows are met at tt and at the slow corners. At ff_hot the cells draw 42.1 uW against 30 uW. The driver's draw rises about 1.2 uW for each MHz, and the reference's current rises from ss to ff with VDD, so the ring runs 1.44 times as fast at ff_hot as at ss_hot. Meeting the row there needs a reference that holds ff_hot to about 1.3 times ss_hot. The oscillator takes 1998 um2 against its 1500 um2 row, because the row generator draws no finger under 1 um. The clock cells together take 5021 um2.

In the block the clock runs slower than on this bench, because the stage capacitors lie over the clock cells and their plates add capacitance to the ring. On the block's extracted layout it ran at 16.72 MHz at tt, 11.45 MHz at ss_cold, 12.38 MHz at ss_hot and 18.10 MHz at ff_hot (a scratch run of the block's layout work, issue 6). The frequency rows hold the cells alone.

### Oscillator designs tried

Three designs were taken to the extracted layout against the budget. The figures are the oscillator's own draw at ff_hot from scratch benches with 43 fF on CK.

| design | ff_hot draw (uW) | spread, fastest over slowest | why it was left |
|---|---|---|---|
| old: NAND and four inverters, mixed references | 35.3 | 1.86 | draw, and 4396 um2 |
| three stages on a beta multiplier, long PMOS of L = 10 um | stops at ff_hot | 1.54 without ff_hot | the ring settles at mid-rail at ff_hot, CK duty 37 % at ss_cold |
| five stages on a beta multiplier, long PMOS of L = 6.5 um (this design at 6.8 um) | 12.9 | 1.85 | kept |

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

At ss_cold side 1 gets CK's shorter half period, and into the block's 0.5 pF G1 peaks at 0.81 V in pulses of 4.85 to 6.0 ns. Its window is lost mostly to the sense, which lets the gate phase rise only 5.6 ns after CK1 reaches 90 %, and to the weak sg13_hv pull-up on NG2, which slows CK2's fall after CK rises. The sense can't be made faster there without breaking the 0.5 ns margin at ff_hot, where it is 0.69 ns. In a netlist edit of the extracted driver, 5 um gate-phase PMOS and a 1 x 2 um sg13_lv pull-up in place of the sg13_hv one gave G1 99 % of VDD, at 1.4 uW more at ff_hot and with the falling-edge margin into 0.5 pF down to 0.44 ns, so it was left out.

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
