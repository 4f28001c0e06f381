# Dickson pump datasheet

`dickson_pump` makes a bias rail of at least 2.5 V from the 1.2 V core rail of an SG13G2 sensor node. It is a two-stage Dickson pump with an output switch, clocked by its own enable-gated ring oscillator and clock driver. Every figure below is from the extracted layout (run A of runs/2026-12-25-mismatch.md, `signoff run signoff/dickson_pump.toml` on 2026-12-25), unless the row says otherwise. The verdict of that run is not SIGNOFF PASS, and the rows that are missed are listed in signoff/pending.

![layout](dickson_pump.png)

## Ports

| port | direction | function |
|---|---|---|
| VDD | supply | core rail, 1.08 to 1.32 V |
| VSS | supply | ground and substrate |
| EN | input | high runs the pump; low stops the clock, holds CK1, CK2, G1 and G2 low and blocks every switch |
| VOUT | output | pumped rail, rated for 20 uA into 10 pF beside the block's own 12 pF |

## Operating conditions

| corner | process | VDD (V) | temperature (C) | MIM model section |
|---|---|---|---|---|
| tt | typical | 1.20 | 27 | cap_typ |
| ss_cold | slow | 1.08 | -40 | cap_bcs (area term 0.9 times) |
| ss_hot | slow | 1.08 | 125 | cap_bcs |
| ff_hot | fast | 1.32 | 125 | cap_wcs (area term 1.1 times) |

The clock's ceiling is also checked at ff, 1.32 V and -40 C. The specification's mismatch rows take 10 samples at tt. Two rows of the project take 10 samples at ss_cold, where VOUT has the least margin and a half period the least room for its gate phase: VOUT at the rated load (2.521 to 2.563 V, at least 2.5 V) and a gate phase inside every plate pulse of the clock bench (none lost). At tt VOUT holds under mismatch (3.099 to 3.130 V) and the efficiency does not (48.0 to 51.4 %).

## Specification

The table is signoff's spec/table.md of run A, copied as the run wrote it. Worst is the worst figure over the corners, and Where names its corner.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| VOUT averaged over whole clock periods in steady state, with the rated load | at least 2.5 | 2.5594 | V | ss_hot cload=10p iload=20u | 2.5594 | 3.5344 | met |
| the same, under mismatch | at least 2.5 | 3.0987 | V | tt cload=10p iload=20u sample 1 | 3.0987 | 3.1294 | met |
| VOUT peak to peak in steady state, with the rated load | at most 100 | 63.171 | mV | ss_cold cload=10p iload=20u | 35.843 | 63.171 | met |
| the same, as a goal | at most 20 | 63.171 | mV | ss_cold cload=10p iload=20u | 35.843 | 63.171 | missed (stretch) |
| VOUT power over VDD power, both integrated with time-step weighting over whole clock periods; oscillator and clock driver included | at least 50 | 44.528 | % | ff_hot cload=10p iload=20u | 44.528 | 53.169 | missed |
| the same, under mismatch | at least 50 | 48.001 | % | tt cload=10p iload=20u sample 8 | 48.001 | 51.396 | missed |
| the same, as a goal | at least 70 | 44.528 | % | ff_hot cload=10p iload=20u | 44.528 | 53.169 | missed (stretch) |
| EN rising through VDD/2 to VOUT first reaching 2.5 V, from every pump node at 0 V, with the rated load | at most 5 | 4.4265 | us | ss_cold cload=10p iload=20u | 0.77737 | 4.4265 | met |
| the same, as a goal | at most 1 | 4.4265 | us | ss_cold cload=10p iload=20u | 0.77737 | 4.4265 | missed (stretch) |
| VDD current with EN low and no load, once the pump has settled | at most 100 | 31.704 | nA | ff_hot cload=10p iload=0 | 0.061648 | 31.704 | met |
| the same, as a goal | at most 10 | 31.704 | nA | ff_hot cload=10p iload=0 | 0.061648 | 31.704 | missed (stretch) |
| largest \|Vgs\|, \|Vgd\| or \|Vds\| of any pump transistor over the transient, with a light load; the process specification rates sg13_hv VGS at 3.3 V, and body junctions are rated 12 V | at most 3.3 | 2.9186 | V | ff_hot cload=10p iload=1u | 2.4706 | 2.9186 | met |
| highest VOUT with a light load, as a goal for an output limiter | at most 3.3 | 3.8052 | V | ff_hot cload=10p iload=1u | 3.0154 | 3.8052 | missed (stretch) |
| bounding box of the whole block: oscillator, clock driver, switches, capacitors and guard rings | at most 30000 | 24789 | um2 | the bounding box of dickson_pump | 24789 | 24789 | met |
| the same, as a goal | at most 20000 | 24789 | um2 | the bounding box of dickson_pump | 24789 | 24789 | missed (stretch) |
| plate clock frequency with the stage capacitor loads | at least 12 | 12.533 | MHz | ss_hot | 12.533 | 18.208 | met |
| the same, held low to keep the plate and top-plate losses inside the efficiency budget | at most 25 | 18.208 | MHz | ff_hot | 12.533 | 18.208 | met |
| the same at the fast cold check point | at most 25 | 22.503 | MHz | ff_hot temp=-40 | 22.503 | 22.503 | met |
| the typical frequency | at least 18, at most 22 | 17.252 | MHz | tt | 17.252 | 17.252 | missed (stretch) |
| least time that both plates spend below 10 % of VDD | at least 1 | 1.2239 | ns | ff_hot | 1.2239 | 2.9706 | met |
| greatest plate dead time as a share of the period | at most 5 | 4.0994 | % | ss_hot | 3.8742 | 4.0994 | met |
| least margin of a gate phase inside its plate phase, from the plate at 90 % to the gate at 10 %, on both edges | at least 0.5 | 0.65242 | ns | ff_hot | 0.65242 | 2.9866 | met |
| plate pulses of the window without their gate phase, which must rise through 90 % of VDD and lie with both 10 % crossings inside the plate's 90 % span | at most 0 | 0 | pulses | tt | 0 | 0 | met |
| the same, under mismatch | at most 0 | 0 | pulses | ss_cold sample 1 | 0 | 0 | met |
| slowest 10 to 90 % plate edge into 8 pF; the gate phase waits for its plate, so a slow edge only shortens the conducting window | at most 15 | 10.22 | ns | ss_cold | 4.4641 | 10.22 | met |
| the same, as a goal that the disabled current budget does not allow yet | at most 3 | 10.22 | ns | ss_cold | 4.4641 | 10.22 | missed (stretch) |
| EN at 50 % to the first plate edge that reaches 90 % of VDD | at most 500 | 20.849 | ns | ss_hot | 8.9985 | 20.849 | met |
| VDD power while running, with the plates loaded by 8 pF to VSS | at most 1000 | 556.86 | uW | ff_hot | 254.59 | 556.86 | met |
| VDD current of both clock cells with EN low, signed, positive when VDD delivers power | at most 50 | 31.48 | nA | ff_hot | 0.014587 | 31.48 | met |
| VDD power of both clock cells less the energy that the bench's plate loads take, (C1 + C2)*Vdd^2*f, over the same whole periods | at most 30 | 46.135 | uW | ff_hot | 32.674 | 46.135 | missed |
| the same at the slow corners | at most 20 | 19.246 | uW | ss_hot | 19.219 | 19.246 | met |
| the same, as a goal | at most 10 | 46.135 | uW | ff_hot | 19.219 | 46.135 | missed (stretch) |
| bounding box of the oscillator; with the clock driver's 3500 um2 it leaves the MIM arrays room inside the block's 30000 um2 | at most 1500 | 2831.5 | um2 | the bounding box of oscillator | 2831.5 | 2831.5 | missed |
| bounding box of the clock driver | at most 3500 | 3107.8 | um2 | the bounding box of clock_driver | 3107.8 | 3107.8 | met |
| VOUT averaged over whole clock periods in steady state, with the rated load, under mismatch | at least 2.5 | 2.5212 | V | ss_cold cload=10p iload=20u sample 1 | 2.5212 | 2.5634 | met |
| largest charge that any switch sends back from its output to its input per period, as a share of the load charge per period | at most 5 | 4.4909 | % | ff_hot cload=10p iload=20u | 0.95813 | 4.4909 | met |
| least time between a switch being off (its gate within 0.3 V of the higher channel terminal) and the plate that its gate phase nests in starting to fall | at least 0 | -1.7317 | ns | ss_cold cload=10p iload=20u | -1.7317 | -0.45969 | missed |
| largest rise of a switch's well above its source while the switch carries more than a tenth of its peak current | at most 50 | 149.92 | mV | ff_hot cload=10p iload=20u | 51.766 | 149.92 | missed |
