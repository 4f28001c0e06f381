# Dickson pump block, extracted

Run on 2026-12-24 with signoff 1.6c and ngspice 45, one thread a run, on the working tree of the commit that adds this report. The block's benches are benches/load.sp, startup.sp, off.sp and light.sp of the same commit, written by pumpgen.netlist.benches, with benches/load_start.yaml refitted from the extracted block's load runs at ss_hot, tt and ff_hot. The load and light benches run through benches/block_run.py.

## Runs

| run | command | wall time |
|---|---|---|
| A | `signoff run signoff/dickson_pump.toml` | 11 min 10 s on 8 cores (user time 62 min) |
| B | `bash .ci/run` on a clean clone of 5239cde, HOME empty | 13 min 14 s on 8 cores (user time 69 min), signoff 628 s |
| C | the same on a clean clone of d79bc40 under `taskset -c 0,1` | 41 min 8 s on 2 cores, signoff 2278 s |

Runs B and C both ended CI PASS with SIGNOFF OPEN, every failing item listed. Run C holds CI to 2 cores as the CI machine has, and ends within its 60 minutes. Run A builds nothing. Every cell and the block were built by `make build` from design/ of the same commit. Its drc, lvs and pex pass for every cell and for dickson_pump, and the half-capacitor fault is caught (below).

## The block's rows on its extraction

| row | tt | ss_cold | ss_hot | ff_hot | limit | status |
|---|---|---|---|---|---|---|
| vout_loaded (V) | 3.131 | 2.546 | 2.559 | 3.543 | at least 2.5 | met |
| ripple (mV) | 40.8 | 65.9 | 56.8 | 34.4 | at most 100 | met |
| efficiency (%) | 49.3 | 54.2 | 53.5 | 44.5 | at least 50 | missed at tt and ff_hot |
| startup (us) | 1.17 | 4.61 | 3.62 | 0.74 | at most 5 | met |
| disabled_current (nA) | 0.21 | 0.06 | 6.40 | 28.46 | at most 100 | met |
| device_stress (V) | 2.75 | 2.48 | 2.47 | 2.92 | at most 3.3 | met |
| reverse_charge (%) | 3.61 | 3.14 | 0.90 | 4.64 | at most 5 | met |
| switch_turn_off (ns) | -0.64 | -1.66 | -0.88 | -0.46 | at least 0 | missed |
| well_to_source (mV) | 126.6 | 79.9 | 58.3 | 152.3 | at most 50 | missed |

Under mismatch at tt (10 samples) VOUT stays between 3.066 and 3.144 V (vout_loaded_mc met), and the efficiency between 44.1 and 54.3 % (efficiency_mc missed). The block takes 24789 um2 against the 30000 um2 limit. The clock on the block runs at 16.72 MHz at tt, 11.45 MHz at ss_cold, 12.38 MHz at ss_hot and 18.10 MHz at ff_hot, slower than on the clock bench, because the capacitor plates lie over the clock cells. The misses are listed in signoff/pending with their reasons.

## Half-capacitor fault

tests/faults/half_stage_cap.patch halves cap_stage2. Under it run A's vout_loaded gave 2.971 V at tt, 2.313 V at ss_cold, 2.362 V at ss_hot and 3.394 V at ff_hot, so the row fails at both slow corners. With a load run of 3 us (and the old oscillator) the faulty block's VOUT still moved by more than a tenth of its ripple over the window at ss_hot, and with 3.5 us at ss_cold and ss_hot, so those runs gave no value and the fault was not caught. The load run is now 4 us.

## Alpha

doc/sizing.md (section The block's extraction) gives each pump node's and plate's alpha from the block's extraction, beside the cells', and the prediction beside the VOUT of this run at every corner.
