# First cells: build and signoff

Run on 2026-12-23 on an 8-core machine, with .venv already installed, from the project root:

    make clean && make

The build wrote stage1, stage2 and cap_stage, and `signoff run signoff/dickson_pump.toml` ended in
SIGNOFF OPEN. The whole command took 8.7 s of wall time.

| check | result |
|---|---|
| lock | 2 of 2 passed |
| rebuilt | 3 of 3 passed |
| drc | 3 of 3 passed (density and antenna rules not run, as signoff notes) |
| lvs | 3 of 3 passed |
| pex | 3 of 3 passed |
| spec | open: every row is on signoff/pending, because the block and its benches are not built yet |

| cell | area (um2) |
|---|---|
| stage1 | 325.04 |
| stage2 | 325.04 |
| cap_stage | 5595 |

Setting up .venv from requirements.txt took 15.7 s on the same machine with a warm pip cache. CI starts
without one, so it takes longer there.
