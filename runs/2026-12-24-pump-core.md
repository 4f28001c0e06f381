# Pump core: block benches on the schematic

Run on 2026-12-24 with signoff 1.6c and ngspice 45, one thread a run. The decks benches/load.sp, startup.sp, off.sp and light.sp are those of commit 3d0c22b, unchanged in f544d83, and the cells are built from design/ at the same commits. The block has no layout yet, so none of these figures is a sign-off.

## Runs

| run | command | commit | wall time |
|---|---|---|---|
| A | `signoff run signoff/dickson_pump.toml` | working tree equal to 3d0c22b | 317 s on 8 cores (spec 306 s) |
| B | `signoff sim tests/cases/pump/extracted_clock/signoff.toml load startup off light --schematic --samples 0 -j 8 --out build/signoff/ext_all`, after `signoff extract signoff/dickson_pump.toml oscillator clock_driver` | f544d83 | 6 min, sharing 8 cores with two design runs |
| C | `signoff sim tests/cases/pump/no_nesting/signoff.toml load --schematic --corner tt --samples 0 --out build/signoff/no_nesting`, after `.venv/bin/python -m pumpgen.decks --block tests/cases/pump/no_nesting/dickson_pump.yaml build/cases/no_nesting` and `.venv/bin/python -m pumpgen.build --design tests/cases/pump/no_nesting --out build/cases/no_nesting dickson_pump` | f544d83 | 2 min |
| D | `ngspice -b run.sp` in a copy of run A's tt load folder with its .spiceinit | 3d0c22b | 55.9 s, one load run alone |

Run A holds the block on its schematic with the clock cells' schematics, as CI does. Run B puts the clock cells as extracted in their place (tests/cases/pump/extracted_clock/signoff.toml), because the schematic clock driver lacks the wiring capacitance that it is sized for. It runs near 29.5 MHz at tt, and at ss_cold the block's load run on it has not settled at the end of its window and its start-up run never reaches 2.5 V.

## Load bench, 20 uA and 10 pF

| corner | netlist | vout_v | ripple_mv | efficiency_pct | pin_uw | pout_uw | freq_mhz | qrev_pc | toff_margin_ns | well_mv |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | A | 3.243 | 22.8 | 32.3 | 200.9 | | 29.50 | 1.5e-6 | 0.574 | 5.16 |
| ss_cold | A | no value | | | | | | | | |
| ss_hot | A | 2.607 | 33.2 | 38.1 | 137.0 | | 21.98 | 3.0e-4 | 0.576 | 6.42 |
| ff_hot | A | 3.629 | 25.0 | 27.6 | 262.6 | | 25.36 | 3.2e-3 | 1.180 | 4.90 |
| tt | B | 3.203 | 35.6 | 38.9 | 164.5 | 64.1 | 17.55 | 1.7e-6 | 0.917 | 3.06 |
| ss_cold | B | 2.723 | 48.7 | 45.8 | 118.8 | 54.5 | 14.95 | 0.021 | -0.696 | 3.47 |
| ss_hot | B | 2.628 | 57.7 | 45.1 | 116.5 | 52.6 | 12.43 | 3.8e-4 | 1.377 | 5.03 |
| ff_hot | B | 3.570 | 36.8 | 32.7 | 218.4 | 71.4 | 16.25 | 3.5e-3 | 1.478 | 3.10 |

In every run pin_dc_uw, the input power from the DC calculation, equals pin_uw to the printed digits. qrev_pc is the largest of the three switches, in percent of the load charge per period. At ss_cold in run B the stage2 and output switches turn off 0.70 and 0.69 ns after the plate that their gate phase nests in starts to fall, and send back 0.021 % and 0.006 % of the load charge. The driver's falling-edge nesting margin there (1.66 ns) is shorter than the switch turn-off, so the redesigned driver must give a longer one (issue 12).

Under mismatch (run A, 10 samples at tt) VOUT is 3.232 to 3.250 V and the efficiency 31.0 to 33.8 %.

## Start-up, disabled and light-load benches

| corner | t_on_us A | t_on_us B | ivdd_na A | ivdd_na B | vstress_v A | vstress_v B | vout_peak_v A | vout_peak_v B |
|---|---|---|---|---|---|---|---|---|
| tt | 1.162 | 1.196 | 0.075 | 0.129 | 2.937 | 2.952 | 3.499 | 3.509 |
| ss_cold | no value | 3.031 | 0.025 | 0.073 | 2.569 | 2.731 | 2.848 | 3.086 |
| ss_hot | 4.228 | 3.407 | 13.42 | 13.47 | 2.615 | 2.623 | 3.122 | 3.141 |
| ff_hot | 0.796 | 0.959 | 44.59 | 44.63 | 3.071 | 3.092 | 3.859 | 3.863 |

The start-up bench runs from every node at 0 V. With the extracted clock cells the block reaches 2.5 V at ss_cold in 3.03 us, where the first design never started.

## Nesting removed

Run C takes a block whose pull-downs and lifts sit on the plates instead of the gate phases. At tt, on the schematic clock at 29.5 MHz, stage2 sends back 43.2 % and the output switch 37.4 % of the load charge per period, every switch turns off 0.72 to 0.83 ns after its plate starts to fall, and VOUT is 3.163 V at 28.5 % efficiency.

## Run time

One load run at tt on the schematic takes 55.9 s alone (run D), under the 60 s target with 4 s to spare. Inside run A, with eight runs at once on 8 cores, each load run took 57 to 71 s from the writing of its deck to the last write of its log. In run B, whose extracted clock cells hold many more nodes, the load runs took 132 to 142 s each while the machine also ran two other design jobs. That run was not timed alone, so the 60 s target is not shown for the extracted clock cells.

## CI on 2 cores

A clean clone of commit f544d83, with a copy of the shared folder beside it, ran `HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` and printed CI PASS in 1154 s: 138 s for `make test` (992 passed, 4 strict xfails, all listed in signoff/pending), 4 s for the build, 1 s for `make rules` and 1011 s for `signoff run signoff/dickson_pump.toml`, which ended SIGNOFF OPEN. The two design helpers' runs shared the other six cores. Its faults check caught the planted guard-ring fault in 13 s.
