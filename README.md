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
| rules | runs rules/own_rules.py on every layout in build/gds, with markers in build/rules/CELL.lyrdb |
| signoff | builds, then runs signoff |
| clean | removes build/ |

CI runs .ci/run on a clean checkout of main. It installs the Debian packages that are missing, runs `make test`, builds everything, runs `make rules` and signoff whole, and prints signoff/pending. It fails when the tests fail, the own rules find a violation or can't run, or signoff ends in FAIL or ERROR.

## Own rules

rules/own_rules.py measures two of the kit's rules as SG13G2 Layout Rules states them, with klayout.db: LU.b (every point of an N+ area outside an NWell within 20 um of a substrate tie) and the wide-metal spacings M1.e, M1.f, M2.e to M5.f and TM2.bR. The kit's deck passes an N+ area when any part of it is near a tie, so our LU.b is the stricter reading. `.venv/bin/python rules/own_rules.py GDS [--top CELL] [--report FILE.lyrdb]` checks one layout and prints one line per rule. It exits 1 on a violation, and 2 on a missing or unreadable layout, a missing top cell, an empty layout or a layer map that does not parse. Layer numbers come from the kit's sg13g2.map and sg13g2.lyp.

## Cells

| cell | sizing | contents |
|---|---|---|
| stage1 | design/stage1.yaml | charge-transfer stage for N1, with an sg13_hv_nmos parallel diode |
| stage2 | design/stage2.yaml | the stage for N2, with an sg13_hv_pmos parallel diode in the switch's well, a lift, a hold pull-up and a cascoded pull-down |
| output_stage | design/output_stage.yaml | the output switch onto VOUT, as stage2 without the cascode |
| cap_stage1, cap_stage2 | design/cap_stage1.yaml, design/cap_stage2.yaml | 2 x 2 array of 36.5 um cap_cmim units (about 8 pF) for N1 and for N2, bottom plate BOT on Metal5, top plate TOP on TopMetal1 |
| cap_output | design/cap_output.yaml | 3 x 2 array of the same units (about 12 pF) for VOUT |
| oscillator | design/oscillator.yaml | five current-starved sg13_lv stages on a beta-multiplier bias, with an sg13_hv sensed output, behind an sg13_hv_pmos header that EN turns on |
| clock_driver | design/clock_driver.yaml | plate-gated latches, sg13_lv plate stages CK1 and CK2 behind an sg13_hv header, gate phases G1 and G2 sensed inside them, hold-downs for EN low |
| dickson_pump | design/dickson_pump.yaml | the block with both clock cells, the three stages, the capacitor arrays and the lift and bootstrap capacitors, drawn by pumpgen/layout/block.py from the cells' layouts |

Every stage has an sg13_hv_pmos switch with a well-switch pair and a pull-up in its own NWell inside an n+ ring, and an sg13_hv_nmos pull-down, all inside a p+ substrate ring. Its ports are IN, OUT, G (the switch gate), PD and PDS (gate and source of the pull-down), PU (the pull-up's gate), CG (the cascode's gate, stage2 only), WELL and VSS. Each pull-up is driven by the gate phase of its own pull-down. In stage1 PU is G2 itself. In stage2 and the output stage PU sits at the stage output while the switch conducts, held there by the lift device, and a lift capacitor drops it by about 0.9 VDD when the gate phase ends. The hold pull-up, gated from IN, keeps the switch off once OUT is above IN even if PU has lost its level.

The clock cells are row cells (kind `row`). Each oxide gets a section with a PMOS row in its own NWell over an NMOS row, and the Metal2 buses run between the rows. doc/clock.md gives their design and results, and doc/sizing.md the stage capacitor and the parasitics.

## Block layout

pumpgen/layout/block.py draws `dickson_pump` from the layouts of its cells, as `floorplan:` in design/dickson_pump.yaml places them. The clock cells form a row under a strip of Metal4 trunks, one for each block net, and the stages and the block's own transistors (the row cell dickson_pump_devices) form a row over it. Every cell port leaves on its Metal2 bus at the cell's right side and steps onto a Metal3 column beside the cell, which runs to its net's trunk. The capacitor arrays lie over both rows, because the cells use Metal3 at most. Each array brings its Metal5 plate down to its trunk through a Via4, and its TopMetal1 plate out on a tab to a Metal5 island over its trunk. VDD, VSS, EN and VOUT are labelled on their trunks in the top cell.

## Block benches

The block's benches are written from its sizing by `.venv/bin/python -m pumpgen.netlist.benches`, so that their probes follow the stages, and the committed decks are checked against it.

| bench | set-up | figures |
|---|---|---|
| benches/load.sp | EN high, every pump node started from benches/load_start.yaml, 20 uA and 10 pF, 4 us | vout_v, ripple_mv, efficiency_pct, pin_uw, pin_dc_uw, pout_uw, freq_mhz, qrev_pc, toff_margin_ns and well_mv, the last three also per switch |
| benches/startup.sp | every node at 0 V (uic), VDD ramped in 10 ns, EN rising at 100 ns | t_on_us |
| benches/off.sp | operating point with EN low and no load | ivdd_na, positive when VDD delivers power |
| benches/light.sp | as start-up with 1 uA, 6 us | vstress_v, vout_peak_v |

signoff runs the block's rows on its extracted netlist, which is flat, with its devices renumbered and split into fingers. The load and light benches therefore run through benches/block_run.py, a command bench that includes the corner's header and the netlist that signoff gives it, and on a flat netlist finds the fingers of each switch by kind, gate and channel nets. It saves their currents and the inner nets under the names that the extraction gives them (xstage2_cas for xstage2.cas), then writes the waves back under the schematic's names, the fingers summed, so that the post scripts read the same vectors on either netlist. The post scripts benches/load_figures.py, startup_figures.py and light_figures.py run with the venv's python, because they read the sizing files. Each checks every pump node's first sample against its deck's .ic within 10 mV, and the load bench fails when VOUT moves more than a tenth of its ripple between the first and last period of its window. `.venv/bin/python -m pumpgen.netlist.benches fit SS_RUN TT_RUN FF_RUN` refits benches/load_start.yaml from signoff's load run folders at the three supplies after a change that moves the steady state.

Two configurations under tests/cases/pump run the same benches on other netlists with `signoff sim`. extracted_clock/signoff.toml puts the clock cells as `signoff extract` writes them in place of their schematics, and no_nesting/signoff.toml takes a block whose pull-downs and lifts sit on the plates instead of the gate phases, whose decks and schematic are written into build/cases/no_nesting by pumpgen.netlist.benches --block and pumpgen.netlist.build --design.

## Analysis

pumpgen/model/analysis.py codes the parallel-type pump of Design methodology of charge pump circuits (sections 2.1 and 2.2) for any number of stages, and pumpgen/model/ideal_bench.py holds it against ngspice with ideal switches. doc/analysis.md gives the derivation and the results. The runs are started from the project root:

| command | action |
|---|---|
| `.venv/bin/python -m pumpgen.model.ideal_bench grid` | runs the test grid and prints its worst deviations from the model |
| `.venv/bin/python -m pumpgen.model.ideal_bench sweep` | runs the sweeps for N = 1 to 4 and writes the figures under doc/analysis |
| `.venv/bin/python -m pumpgen.model.ideal_bench decks` | rewrites the committed decks under benches/analysis and tests/cases/analysis |

Each ngspice run has a folder of its own under build/analysis and one thread, and the runs are spread over the cores. `make test` runs the test grid as well.

pumpgen/measure/power.py gives every power figure as a time-step weighted integral over a whole number of clock periods.

`.venv/bin/python -m pumpgen.model.alpha` prints each pump node's parasitic capacitance and alpha, and each plate's alpha_b, from the cells that `signoff extract signoff/dickson_pump.toml` writes to build/extracted and the kit's NWell junction, which the extraction lacks. With `--clock CORNER=MHZ` for every corner it also prints the analysis prediction of VOUT. With `--whole build/extracted/dickson_pump.spice` it also takes each node's and plate's wiring from the block's own extraction, which holds the wiring between the cells, and prints the prediction with those alphas as well. doc/sizing.md gives the results.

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
| pumpgen/layout/ | technology (layers, rules, grids), device templates and the template library, guard rings, exporter, and one generator module for each sizing kind (stage.py, cap_array.py, row.py) |
| pumpgen/netlist/ | sizing reader, the stage's circuit, schematic writer, build driver (`python -m pumpgen.netlist.build`) and the block's bench writer (benches.py) |
| pumpgen/measure/ | time-step weighted power, and the clock, pump and stress figures that the post scripts print |
| pumpgen/model/ | the charge pump analysis, its ideal-switch benches and the alpha report |
| design/ | sizing, one YAML file per cell |
| cells/ | generated schematics, committed |
| benches/ | signoff benches (clock.sp, clock_off.sp, load.sp, startup.sp, off.sp, light.sp), their post scripts and the start levels of the load bench |
| benches/analysis/ | ideal-switch decks of the analysis, generated and committed |
| rules/ | the own rule script |
| signoff/ | configuration, copies of the locked limits, pending list |
| tests/ | pytest suites, with inputs we write in tests/cases, files from elsewhere in tests/fixtures and planted patches in tests/faults |
| doc/ | notes, the design review's answers and layout pictures |
| runs/ | short reports of runs, each naming its command and date |

The schematics under cells/ are written from the sizing, never extracted from the layout. After a change under design/, `make cells` refreshes them and both are committed together, and `.venv/bin/python -m pumpgen.netlist.benches` rewrites the block's benches. build/ is never committed.
