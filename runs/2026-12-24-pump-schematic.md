# Pump core on the schematic: load bench

The decks of this report were put together by hand and no commit holds them, and the block has changed since. Its figures are superseded by runs/2026-12-24-pump-core.md, whose decks are committed.

Run on 2026-12-24 with ngspice, one thread a run, at the four corners of the specification. Each deck was the title line of benches/load.sp, the kit's corner models (cornerMOSlv.lib, cornerMOShv.lib and cornerCAP.lib with cap_typ, cap_bcs or cap_wcs), `.param vdd iload=20u cload=10p`, the extracted `oscillator` and `clock_driver` that `signoff run signoff/dickson_pump.toml` left for the same corner, the generated cells/stage1.spice, stage2.spice, cap_stage.spice, cap_output.spice and dickson_pump.spice, and then the rest of benches/load.sp. The bench is not in signoff yet, so these figures are not signed off.

| corner | vout_v | ripple_mv | efficiency_pct | pin_uw | freq_mhz |
|---|---|---|---|---|---|
| tt | 3.148 | 50.0 | 34.6 | 181.9 | 17.53 |
| ss_cold | 2.585 | 64.7 | 38.1 | 135.8 | 14.71 |
| ss_hot | 2.604 | 74.2 | 41.1 | 126.8 | 12.42 |
| ff_hot | 3.551 | 48.1 | 30.4 | 233.8 | 16.22 |

VOUT holds 3.4 % above its 2.5 V limit at ss_cold and the ripple is under its 100 mV limit at every corner. The efficiency misses 50 % at every corner. Scratch runs with the clock cells on a supply of their own, which are not kept, put their own draw (beyond the charge that the plates hand to the pump nodes) at 43 to 122 uW, a quarter to a half of the input power. The clock cells must come down to about 50 uW at tt before the limit can be met.

## Start-up, light load and the Python figures

The same set-up ran benches/startup.sp, benches/light.sp (1 uA load) and benches/load.sp with its waveforms written for benches/load_figures.py, at tt only.

| bench | figures | run time, one thread |
|---|---|---|
| startup | t_on_us = 1.029 | 30 s |
| light | vstress_v = 3.477 (pull-down of stage2), vout_peak_v = 3.410 | 158 s |
| load | vout_v = 3.150, ripple_mv = 43.6, pin_uw = 180.9, efficiency_pct = 34.8, freq_mhz = 17.54 | 197 s |

The load figures from pumpgen.pump_figures agree with the deck's own `meas` figures of the first table within 0.6 % of input power and 2 mV of VOUT. The ripple differs (43.6 mV against 50.0 mV) because the Python window is the last ten periods of the run and the `meas` window was rises 40 to 50, which held a little more settling. The startup run ends through `stop when v(vout) > 2.7`, after which ngspice prints "Too many iterations without convergence" as it interrupts the transient. The benches are not in signoff yet: a load run takes 197 s at tt, and with ten mismatch samples the block's rows would take CI past half of its hour on 2 cores. The load run must be shortened first.
