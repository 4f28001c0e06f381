# Mismatch at ss_cold, with the K = 16 reference

Run on 2026-12-25 with signoff 1.6c and ngspice 45, one thread a run. Every layout and schematic was built by `make build` from design/ of commit 6caa731, which brings in the 1:16 reference with 2 um NMOS bias devices. The benches are benches/*.sp of the same commit, and the load and light benches run through benches/block_run.py. benches/load_start.yaml is the one of runs/2026-12-24-block.md, not refitted. Every load run still passed its start-state and drift checks.

## Runs

| run | command | tree | wall time |
|---|---|---|---|
| A | `signoff run signoff/dickson_pump.toml` | 6caa731 | 12 min 35 s on 8 cores (user time 79 min 47 s) |
| B | `bash .ci/run` on a clean clone, HOME empty, under `taskset -c 2-7` | 40fcbcd | 18 min 34 s on 6 cores, signoff 995 s, tests 114 s |
| C | the same under `taskset -c 0,1` | 40fcbcd | 45 min 16 s on 2 cores, signoff 2593 s, tests 119 s |

Runs B and C started together on disjoint cores and both ended CI PASS with SIGNOFF OPEN, every failing item listed. Run C holds CI to 2 cores and ends within its 60 minutes; against run C of runs/2026-12-24-block.md (41 min 8 s, signoff 2278 s) the ss_cold rows add about 5 minutes of signoff.

Run A ended SIGNOFF FAIL for two reasons only: the pending list of 6caa731 still held vout_loaded_mc_ss_cold and gate_every_pulse_mc, and both rows now pass. 40fcbcd removes them and brings every other pending figure to run A. Its drc, lvs, pex and rebuilt pass for every cell and the block, and both faults are caught.

## The block's rows on its extraction

| row | tt | ss_cold | ss_hot | ff_hot | limit | status |
|---|---|---|---|---|---|---|
| vout_loaded (V) | 3.130 | 2.560 | 2.559 | 3.534 | at least 2.5 | met |
| ripple (mV) | 40.8 | 63.2 | 57.3 | 35.8 | at most 100 | met |
| efficiency (%) | 48.6 | 52.6 | 53.2 | 44.5 | at least 50 | missed at tt and ff_hot |
| startup (us) | 1.19 | 4.43 | 3.58 | 0.78 | at most 5 | met |
| disabled_current (nA) | 0.21 | 0.06 | 8.59 | 31.7 | at most 100 | met |
| device_stress (V) | 2.75 | 2.47 | 2.47 | 2.92 | at most 3.3 | met |
| reverse_charge (%) | 3.70 | 3.95 | 0.96 | 4.49 | at most 5 | met |
| switch_turn_off (ns) | -0.64 | -1.73 | -0.85 | -0.46 | at least 0 | missed |
| well_to_source (mV) | 122.6 | 69.1 | 51.8 | 149.9 | at most 50 | missed |
| clock in the block (MHz) | 16.54 | 12.03 | 11.99 | 17.30 | | |

The block takes 24789 um2. The clock cells' rows are in doc/clock.md, section Results.

## Mismatch

| row | corner | samples | least | greatest | limit | status |
|---|---|---|---|---|---|---|
| vout_loaded_mc (V) | tt | 10 | 3.099 | 3.129 | at least 2.5 | met |
| efficiency_mc (%) | tt | 10 | 48.0 | 51.4 | at least 50 | missed |
| vout_loaded_mc_ss_cold (V) | ss_cold | 10 | 2.521 | 2.563 | at least 2.5 | met |
| gate_every_pulse_mc (pulses) | ss_cold | 10 | 0 | 0 | at most 0 | met |

The block's clock runs from 9.93 to 12.26 MHz over the ss_cold samples and from 14.20 to 16.96 MHz over the tt samples. The clock bench runs from 12.36 to 14.05 MHz over its ss_cold samples, with least nesting margins from 2.68 to 3.13 ns. The sample at 9.93 MHz gives the least VOUT, 2.521 V.

## Faults

Under tests/faults/half_stage_cap.patch run A's vout_loaded gave 2.966 V at tt, 2.340 V at ss_cold, 2.350 V at ss_hot and 3.377 V at ff_hot, so the row fails at both slow corners. tests/faults/no_well_ring.patch fails drc on stage1.

## CI time

Run A's benches, timed from each run folder's first and last file, took 2954 s for the 24 load runs (about 123 s each), 903 s for the 15 clock runs, 376 s for the 4 light runs and 234 s for the 4 start-up runs, with all 8 cores busy. Against the block's run of runs/2026-12-24-block.md, the two ss_cold rows add 10 load runs and 10 clock runs, about 30 core-minutes at run A's pace. Each run goes faster with only 2 cores busy, and run C's signoff took 315 s more than the block's run C of runs/2026-12-24-block.md.
