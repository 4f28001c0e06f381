# Package by flow stage: same results before and after

The package was split into pumpgen/layout, pumpgen/netlist, pumpgen/measure and pumpgen/model on top of 1a63c62. Both trees were built from source and run on 2026-12-24 with signoff 1.6c and ngspice 45, one thread a run.

| run | tree | command | result |
|---|---|---|---|
| A | 7cdfd52 (1a63c62 adds only layout pictures) | `make test` | 1021 passed, 3 xfailed |
| B | 7cdfd52 | `signoff run signoff/dickson_pump.toml` | SIGNOFF OPEN, 13 open items, 5 min 8 s on 8 cores |
| C | the commit that adds this report | `make test` | 1021 passed, 3 xfailed |
| D | the commit that adds this report | `signoff run signoff/dickson_pump.toml` | SIGNOFF OPEN, 13 open items, 5 min 16 s on 8 cores |

Runs B and D wrote the same 126 figures to spec/values.csv, every one equal as printed, the 50 of the clock rows among them, and their open items carry the same pending rows. Every built schematic equals the committed one in both trees, and the built layouts of the cells are the same shapes before and after the move (klayout.db LayoutDiff on each GDS).

`duplicates --change` against 1a63c62 lists one pair, the layer lookup in pumpgen/model/alpha.py against the one in rules/own_rules.py, which it marks boilerplate. Two pairs that it found in the moved code were merged: the contact column and contact row of pumpgen/layout/devices.py share one placement helper, and the start of each generator (design, grids, rule values, well margin) is pumpgen/layout/library.begin.
