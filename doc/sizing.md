# Stage capacitor sizing

Each of the two pumping stages has one cap_stage array on its node, 2 x 2 cap_cmim units of 36.5 um with the top plate on the pump node and the bottom plate on CK1 or CK2. The output node has its own 3 x 2 array. We size the stage capacitor by the sizing form of our note Charge pump analysis (section Sizing form), which follows Design methodology of charge pump circuits (section 2.2) and in which a large output capacitor leaves the load drop at N*Iout/(f(C+Cp)), and hold the prediction against the block's load bench.

## Stage capacitor

The kit's cap_cmim model gives each unit 1.5 fF/um2 over its area and 40 aF/um over its perimeter, which is 2004 fF for a 36.5 um unit at tt. The cap_bcs and cap_wcs sections scale the area term alone, by 0.9 and 1.1. With the extracted plate-to-plate fringe of the array, C is 8.03 pF at tt, 7.23 pF at ss_cold and ss_hot and 8.83 pF at ff_hot in the pumpgen.model.alpha run below.

We take the smallest array that holds the worst corner 3 to 6 % above the 2.5 V limit of vout_loaded, as Dickson boost pump on SG13G2 asks (section Stage count and sizing). The worst corner is ss_hot, where the clock is slowest and C is smallest. On the load bench of runs/2026-12-24-pump-core.md, five units per stage gave 2.70 V there (8 % above the limit) and four units give 2.628 V (5.1 %). At the ss_hot clock, with the C and alpha of that run, the sizing form puts the load drop at 0.35 V with five units, 0.44 V with four and 0.59 V with three. A three-unit array would lose another 0.15 V. The form alone then gives 2.54 V, and with the 62 mV by which the simulation falls short of the form at ss_hot about 2.48 V, under the limit. We therefore use four units.

## Parasitics

`.venv/bin/python -m pumpgen.alpha --clock tt=17.545 ss_cold=14.948 ss_hot=12.43 ff_hot=16.247` (now pumpgen.model.alpha) gave these figures on 2026-12-24 at commit f544d83, from the cells extracted the same day by `signoff extract signoff/dickson_pump.toml stage1 stage2 output_stage cap_stage cap_output`. The clock frequencies are those of run B of runs/2026-12-24-pump-core.md. Cp is the capacitance of a node to VSS and VDD at tt.

| node | wiring (fF) | devices (fF) | NWell (fF) | Cp (fF) | alpha |
|---|---|---|---|---|---|
| N1 | 29.9 | 14.9 | 39.2 | 84.0 | 0.0105 |
| N2 | 13.9 | 0.0 | 37.0 | 50.9 | 0.0063 |
| VOUT | 16.1 | 0.0 | 34.0 | 50.1 | 0.0062 |

| plate | Cb (fF) | alpha_b |
|---|---|---|
| CK1 | 48.2 | 0.0060 |
| CK2 | 48.2 | 0.0060 |

Wiring is the extracted capacitance of every cell that touches the node. Device capacitance comes from the kit's MOS models in a 1 MHz AC run of each extracted cell with its switch blocking (IN low, OUT, gate and well high), which is the state that every plate edge finds. It is mostly the p+ sources of stage1 on VDD inside the well that follows N1, and the gate of the block's boot_reset, which is taken from the schematic. Cb is the bottom plate of the array to the substrate. The clock driver's own output capacitance is part of the clock cells' draw and is left out.

Magic's extraction rules for the kit leave the NWell capacitance open, so the well junction is added from the kit's ddnwpsub diode (the NWell and nBuLay of its isolation box over the substrate, with no PWell block). Each stage cell has one NWell, the switch's own: 304.8 um2 and 76 um of perimeter in stage1, 343.8 um2 and 80 um in stage2, 316.2 um2 and 78 um in output_stage. The well WELLk follows the higher of IN and OUT, which is OUT whenever the plates move, so it is counted on N1, N2 and VOUT. Its capacitance is averaged over the node's swing in an ngspice run of the diode, and comes to 29 to 39 fF over the corners, 45 to 73 % of Cp.

Cp leaves out the coupling between pump nodes (16.3 fF from N1 to N2 and 16.5 fF from N2 to VOUT) and to the switch gates and gate phases (40 to 64 fF a node). If the coupling to the quiet VOUT were counted as Cp and that between N1 and N2 twice, as their plates move in antiphase, the stage nodes' alpha would rise by about 0.005 and the predicted VOUT would fall by about 12 mV. At every corner alpha stays under 0.012, against the 0.03 that the output budget of Dickson boost pump on SG13G2 allowed.

## Prediction and simulation

The prediction is (N+1)(Vdd - Vd) - N*alpha/(1+alpha)*Vdd - N*Iout/(f(C+Cp)) with N = 2, Iout = 20 uA, the measured clock f of each corner and alpha the mean of N1 and N2 from the same pumpgen.model.alpha run. We take Vd = 30 mV (beta = Vd/Vdd) at every corner, the drop that the same budget gave the charge-transfer switches. Their wells sit at the source while they conduct, so there is no threshold drop and what is left is resistive. One value for every corner lets the gap to the simulation show how that drop grows.

The simulated figures come from run B of runs/2026-12-24-pump-core.md, which ran ngspice 45 on 2026-12-24 with one thread a run, benches/load.sp and the block's generated schematics at commit f544d83, the clock cells as extracted by signoff, and a load of 20 uA and 10 pF. They are not a sign-off. The block has no layout yet, and the extracted clock cells stand in for their schematics, because the schematic clock driver does not run at ss_cold (`signoff sim signoff/dickson_pump.toml clock --schematic --corner ss_cold` reports no whole CK1 period).

| corner | Vdd (V) | f (MHz) | C (pF) | alpha | load drop (V) | VOUT predicted (V) | VOUT simulated (V) | ripple (mV) | efficiency (%) | VDD power (uW) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.20 | 17.55 | 8.027 | 0.0084 | 0.282 | 3.208 | 3.203 | 35.6 | 38.9 | 164.5 |
| ss_cold | 1.08 | 14.95 | 7.226 | 0.0090 | 0.367 | 2.764 | 2.723 | 48.7 | 45.8 | 118.8 |
| ss_hot | 1.08 | 12.43 | 7.230 | 0.0088 | 0.441 | 2.690 | 2.628 | 57.7 | 45.1 | 116.5 |
| ff_hot | 1.32 | 16.25 | 8.829 | 0.0070 | 0.277 | 3.575 | 3.570 | 36.8 | 32.7 | 218.4 |

At tt and ff_hot the prediction lands within 5 mV of the simulation. At ss_cold and ss_hot the simulation falls 41 and 62 mV short, which in the form's terms is a switch drop of 44 and 51 mV instead of 30 mV. Both are the corners where the switches are weakest. The stage1 switch has only Vdd of gate drive (its source is VDD and its gate is pulled to VSS), 1.08 V there against an sg13_hv PMOS threshold of 0.78 V at ss and -40 C (Dickson boost pump on SG13G2, section Switches and wells), and the charge per period Iout/f is largest at ss_hot (1.61 pC against 1.14 pC at tt). The on-resistance and the charge still untransferred at the end of the conducting window therefore grow where the model keeps a fixed Vd and complete transfer. The simulation does not separate them from the gate charge that the pull-ups draw from the pump nodes.

## Efficiency at tt

With alpha = 0.0084, beta = 0.025 and x = T*Iout/(C*Vdd) = 0.059 (T one clock phase), the model gives 85.6 % with a large output capacitor and the mean output. It draws 75.0 uW from VDD, of which 72.0 uW is the ideal (N+1)*Iout*Vdd and the rest the node parasitics. The model has no bottom-plate loss, and 2*Cb*Vdd^2*f adds 2.4 uW.

The simulation draws 164.5 uW. The clock cells' own draw at tt is about 70 uW (oscillator 18.9 uW, driver logic 26.0 uW, plate pre-drivers 19.8 uW and gate-phase logic 5.4 uW, as measured at the review of 2026-12-24 and listed in the efficiency budget of Dickson boost pump on SG13G2, section Stage count and sizing). With it the input comes to 147.5 uW, and the 64.1 uW delivered at 3.203 V gives 43.5 %. The remaining 17.0 uW, a tenth of the input, is the switch gate charge (7.8 uW in the same budget), charge sent back through the switches and the well switches, which this run does not split. Without the clock cells' draw the block would reach 68 %, so it is their draw that holds the block under the 50 % limit.

## The block's extraction

With the block laid out, `.venv/bin/python -m pumpgen.model.alpha --clock tt=16.541 ss_cold=12.034 ss_hot=11.991 ff_hot=17.305 --whole build/extracted/dickson_pump.spice` takes each node's wiring from the whole block's extraction (`signoff extract signoff/dickson_pump.toml stage1 stage2 output_stage cap_stage1 cap_stage2 cap_output dickson_pump`), in place of the sum over its cells. The device and NWell terms stay as above. The clock frequencies are those that the block's load bench measured on its extracted layout. At tt:

| net | wiring in the cells (fF) | wiring in the block (fF) | alpha from the cells | alpha from the block | coupling to other nets in the block (fF) |
|---|---|---|---|---|---|
| N1 | 31.2 | 27.9 | 0.0106 | 0.0102 | 87.5 |
| N2 | 14.3 | 13.0 | 0.0064 | 0.0062 | 82.6 |
| VOUT | 16.0 | 112.7 | 0.0062 | 0.0183 | 35.1 |
| CK1 (alpha_b) | 48.2 | 91.9 | 0.0060 | 0.0115 | 146.4 |
| CK2 (alpha_b) | 48.2 | 70.0 | 0.0060 | 0.0087 | 156.3 |

The stage nodes show a few fF less to the substrate in the block, where the capacitor plates lie above them and take part of their field (the coupling column). VOUT gains 97 fF on its trunk and channel, which runs the width of the block. It sits on the output node, so it adds to Cout and costs no charge. The plates gain 22 to 44 fF on their trunks, which the clock driver charges every period.

The prediction with the block's alphas beside the extracted block's load bench, from `signoff run signoff/dickson_pump.toml` on 2026-12-25 (run A of runs/2026-12-25-mismatch.md), with Vd = 30 mV as above:

| corner | f (MHz) | C (pF) | alpha | load drop (V) | VOUT predicted (V) | VOUT simulated (V) | efficiency simulated (%) |
|---|---|---|---|---|---|---|---|
| tt | 16.54 | 8.027 | 0.0082 | 0.299 | 3.192 | 3.130 | 48.6 |
| ss_cold | 12.03 | 7.226 | 0.0089 | 0.456 | 2.675 | 2.560 | 52.6 |
| ss_hot | 11.99 | 7.230 | 0.0086 | 0.457 | 2.674 | 2.559 | 53.2 |
| ff_hot | 17.30 | 8.829 | 0.0068 | 0.260 | 3.592 | 3.534 | 44.5 |

The alphas from the block differ from the cells' by under 0.0005 on the stage nodes, which moves the prediction by 1 mV. The extracted block falls 58 to 115 mV short of the prediction, against 5 to 62 mV for run B of runs/2026-12-24-pump-core.md (schematic stages). The extra shortfall is largest at the slow corners. In the form's terms the switch drop grows to 49 to 68 mV. The extracted switch gates and lifted pull-up gates carry their wiring, the switches turn off late and shorten the next conducting window (row switch_turn_off, listed), and some charge goes back (row reverse_charge, 1.0 to 4.5 %). The model's efficiency (81 to 87 % at these alphas) leaves out the clock cells' own draw, the switches' gate charge and the plates' bottom-plate loss, so it is not compared.
