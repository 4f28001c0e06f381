# Clock cells: signoff and CI

Run on 2026-12-23 from the project root, after `make build`:

    signoff run signoff/dickson_pump.toml

On 8 cores the run took 2 min 42 s and ended in SIGNOFF OPEN. drc, lvs and pex passed for all five cells (stage1, stage2, cap_stage, oscillator, clock_driver), and every row of the clock passed at every corner on the extracted layout. The figures are tabulated in doc/clock.md. The rows of the block stay open on signoff/pending, as do the stretch rows clock_freq_target and plate_edges_goal.

| cell | area (um2) | wiring (fF) |
|---|---|---|
| oscillator | 4374.6 | 312 |
| clock_driver | 8992.2 | 808 |

The one-row layout that came before it extracted about the same wiring in all (310 fF and 802 fF), but its ring nodes ran the whole length of the cell, and the clock ran at 6.5 MHz at tt against 18.4 MHz on the schematic. With a PMOS row over an NMOS row the same sizes ran at 11.3 MHz, and the starved devices were then widened from 1.0 um to 1.5 um to reach 17.4 MHz.

`bash .ci/run` on a clean clone of commit 49e5654, with an empty HOME and limited to 2 cores by taskset, passed in 7 min 47 s: `make test` took 95 s and signoff 369 s.
