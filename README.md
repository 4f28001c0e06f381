# Dickson charge pump on SG13G2

We build a Dickson boost pump that makes a bias rail near 2.5 V from the 1.2 V core rail of an SG13G2 sensor node. A serial-type pump follows later, so that the two can be compared like for like. Every layout is drawn by our own laygo2 generators in pumpgen/ from the sizing files under design/, and every cell is signed off with `signoff`.

## Building and checking

Two commands do all set-up on a fresh machine:

    make          # builds every layout and schematic from source, then runs signoff
    make test     # runs the tests

Both create the virtual environment .venv and install requirements.txt into it. The install is repeated only when requirements.txt changes. `make` ends with `signoff run signoff/dickson_pump.toml`, run from the project root.

Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in signoff/pending with its reason, and SIGNOFF FAIL means that something failed outside that list.

The other targets are:

| target | action |
|---|---|
| venv | sets up .venv alone |
| build | writes build/gds/CELL.gds and build/cells/CELL.spice for every cell |
| png | writes a picture of every layout to doc/CELL.png |
| cells | copies build/cells/*.spice to cells/, to refresh the committed schematics after a sizing change |
| signoff | builds, then runs signoff |
| clean | removes build/ |

CI runs .ci/run on a clean checkout of main. It installs the Debian packages that are missing, runs `make test`, builds everything, runs signoff whole and prints signoff/pending. It fails when the tests fail or signoff ends in FAIL or ERROR.

## Cells

| cell | sizing | contents |
|---|---|---|
| stage1 | design/stage1.yaml | charge-transfer stage for n1: sg13_hv_pmos switch, well-switch pair and pull-up in their own NWell with an n+ ring, sg13_hv_nmos pull-down and parallel diode, all inside a p+ substrate ring |
| stage2 | design/stage2.yaml | the same stage for n2 and VOUT, with an sg13_hv_pmos parallel diode in the switch's well |
| cap_stage | design/cap_stage.yaml | 2 x 2 array of 36.5 um cap_cmim units (about 8 pF), bottom plate BOT on Metal5, top plate TOP on TopMetal1 |
| cap_output | design/cap_output.yaml | 3 x 2 array of 36.5 um cap_cmim units (about 12 pF) for VOUT |
| dickson_pump | design/dickson_pump.yaml | the block's schematic: both clock cells, stage1 and stage2 on n1 and n2, a stage2 as the output switch with a bootstrapped pull-down phase, the capacitor arrays; no layout yet |
| oscillator | design/oscillator.yaml | enable-gated, current-starved sg13_lv ring with a NAND for EN, behind an sg13_hv_pmos header; ports VDD, VSS, EN, CK |
| clock_driver | design/clock_driver.yaml | non-overlap latch with tapped delay chains, sg13_hv plate drivers CK1 and CK2, gate phases G1 and G2 nested inside them, hold-downs for EN low; ports VDD, VSS, EN, CK, CK1, CK2, G1, G2 |

The clock cells are row cells (kind `row` in their sizing files): each oxide gets a section with a PMOS row in its own NWell over an NMOS row, and the Metal2 buses run between the rows. doc/clock.md gives their design and results. The stage ports are IN, OUT, G (the switch gate), PD and PDS (gate and source of the pull-down), WELL and VSS. The pump block that joins them with the clock is not built yet, and signoff/pending lists it with every other open item.

## Analysis

pumpgen/analysis.py codes the parallel-type pump of Design methodology of charge pump circuits (sections 2.1 and 2.2) for any number of stages, and pumpgen/ideal_bench.py holds it against ngspice with ideal switches. doc/analysis.md gives the derivation and the results. The runs are started from the project root:

| command | action |
|---|---|
| `.venv/bin/python -m pumpgen.ideal_bench grid` | runs the test grid and prints its worst deviations from the model |
| `.venv/bin/python -m pumpgen.ideal_bench sweep` | runs the sweeps for N = 1 to 4 and writes the figures under doc/analysis |
| `.venv/bin/python -m pumpgen.ideal_bench decks` | rewrites the committed decks under benches/analysis and tests/cases/analysis |

Each ngspice run has a folder of its own under build/analysis and one thread, and the runs are spread over the cores. `make test` runs the test grid as well.

pumpgen/power.py gives every power figure as a time-step weighted integral over a whole number of clock periods.

## Tools

The project needs these tools from the machine, which are not kept in the repository:

- `signoff`, the sign-off tool, on PATH
- ngspice, Magic, Netgen and KLayout
- the IHP SG13G2 kit under $PDK_ROOT (ihp-sg13g2)
- python3 with venv, and GNU make

The Python packages come from PyPI at the versions pinned in requirements.txt, and the registry serves every one of them:

- laygo2, for the generators
- klayout, the PyPI wheel of klayout.db and klayout.lay, for GDS output and pictures
- numpy and matplotlib, which laygo2 imports
- PyYAML, for the sizing files
- sympy, for the analysis
- pytest

## Repository layout

| path | holds |
|---|---|
| pumpgen/ | Python package: technology, exporter, device templates, primitives and schematic writer |
| design/ | sizing, one YAML file per cell |
| cells/ | generated schematics, committed |
| benches/ | signoff benches of the clock (clock.sp with its post script clock_figures.py, clock_off.sp) |
| benches/analysis/ | ideal-switch decks of the analysis, generated and committed |
| signoff/ | configuration, copies of the locked limits, pending list |
| tests/ | pytest suites, with inputs we write in tests/cases, files from elsewhere in tests/fixtures and planted patches in tests/faults |
| doc/ | notes, the design review's answers and layout pictures |
| runs/ | short reports of runs, each naming its command and date |

The schematics under cells/ are written from the sizing, never extracted from the layout. After a change under design/, `make cells` refreshes them and both are committed together. build/ is never committed.
