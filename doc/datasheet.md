# Dickson pump datasheet

`dickson_pump` makes a bias rail of at least 2.5 V from the 1.2 V core rail of an SG13G2 sensor node. It is a two-stage Dickson pump with an output switch, clocked by its own enable-gated ring oscillator and clock driver. Every figure below is from the extracted layout (run A of runs/2026-12-24-block.md, `signoff run signoff/dickson_pump.toml` on 2026-12-24), unless the row says otherwise. The verdict of that run is not SIGNOFF PASS, and the rows that are missed are listed in signoff/pending.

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

The clock's ceiling is also checked at ff, 1.32 V and -40 C. Mismatch rows take 10 samples at tt.

## Specification

The table is signoff's spec/table.md of run A, copied as the run wrote it. Worst is the worst figure over the corners, and Where names its corner.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| VOUT averaged over whole clock periods in steady state, with the rated load | at least 2.5 | 2.5456 | V | ss_cold cload=10p iload=20u | 2.5456 | 3.5433 | met |
| the same, under mismatch | at least 2.5 | 3.0655 | V | tt cload=10p iload=20u sample 6 | 3.0655 | 3.1437 | met |
| VOUT peak to peak in steady state, with the rated load | at most 100 | 65.932 | mV | ss_cold cload=10p iload=20u | 34.396 | 65.932 | met |
| the same, as a goal | at most 20 | 65.932 | mV | ss_cold cload=10p iload=20u | 34.396 | 65.932 | missed (stretch) |
| VOUT power over VDD power, both integrated with time-step weighting over whole clock periods; oscillator and clock driver included | at least 50 | 44.497 | % | ff_hot cload=10p iload=20u | 44.497 | 54.168 | missed |
| the same, under mismatch | at least 50 | 44.12 | % | tt cload=10p iload=20u sample 5 | 44.12 | 54.315 | missed |
| the same, as a goal | at least 70 | 44.497 | % | ff_hot cload=10p iload=20u | 44.497 | 54.168 | missed (stretch) |
| EN rising through VDD/2 to VOUT first reaching 2.5 V, from every pump node at 0 V, with the rated load | at most 5 | 4.613 | us | ss_cold cload=10p iload=20u | 0.74088 | 4.613 | met |
| the same, as a goal | at most 1 | 4.613 | us | ss_cold cload=10p iload=20u | 0.74088 | 4.613 | missed (stretch) |
| VDD current with EN low and no load, once the pump has settled | at most 100 | 28.461 | nA | ff_hot cload=10p iload=0 | 0.056171 | 28.461 | met |
| the same, as a goal | at most 10 | 28.461 | nA | ff_hot cload=10p iload=0 | 0.056171 | 28.461 | missed (stretch) |
| largest \|Vgs\|, \|Vgd\| or \|Vds\| of any pump transistor over the transient, with a light load; the process specification rates sg13_hv VGS at 3.3 V, and body junctions are rated 12 V | at most 3.3 | 2.9187 | V | ff_hot cload=10p iload=1u | 2.4733 | 2.9187 | met |
| highest VOUT with a light load, as a goal for an output limiter | at most 3.3 | 3.8058 | V | ff_hot cload=10p iload=1u | 3.0262 | 3.8058 | missed (stretch) |
| bounding box of the whole block: oscillator, clock driver, switches, capacitors and guard rings | at most 30000 | 24789 | um2 | the bounding box of dickson_pump | 24789 | 24789 | met |
| the same, as a goal | at most 20000 | 24789 | um2 | the bounding box of dickson_pump | 24789 | 24789 | missed (stretch) |
| plate clock frequency with the stage capacitor loads | at least 12 | 12.567 | MHz | ss_cold | 12.567 | 19.271 | met |
| the same, held low to keep the plate and top-plate losses inside the efficiency budget | at most 25 | 19.271 | MHz | ff_hot | 12.567 | 19.271 | met |
| the same at the fast cold check point | at most 25 | 23.244 | MHz | ff_hot temp=-40 | 23.244 | 23.244 | met |
| the typical frequency | at least 18, at most 22 | 17.929 | MHz | tt | 17.929 | 17.929 | missed (stretch) |
| least time that both plates spend below 10 % of VDD | at least 1 | 1.2237 | ns | ff_hot | 1.2237 | 2.9679 | met |
| greatest plate dead time as a share of the period | at most 5 | 4.3517 | % | ss_hot | 3.8033 | 4.3517 | met |
| least margin of a gate phase inside its plate phase, from the plate at 90 % to the gate at 10 %, on both edges | at least 0.5 | 0.64996 | ns | ff_hot | 0.64996 | 3.02 | met |
| slowest 10 to 90 % plate edge into 8 pF; the gate phase waits for its plate, so a slow edge only shortens the conducting window | at most 15 | 10.22 | ns | ss_cold | 4.464 | 10.22 | met |
| the same, as a goal that the disabled current budget does not allow yet | at most 3 | 10.22 | ns | ss_cold | 4.464 | 10.22 | missed (stretch) |
| EN at 50 % to the first plate edge that reaches 90 % of VDD | at most 500 | 20.857 | ns | ss_hot | 12.088 | 20.857 | met |
| VDD power while running, with the plates loaded by 8 pF to VSS | at most 1000 | 587.21 | uW | ff_hot | 253.77 | 587.21 | met |
| VDD current of both clock cells with EN low, signed, positive when VDD delivers power | at most 50 | 28.236 | nA | ff_hot | 0.014587 | 28.236 | met |
| VDD power of both clock cells less the energy that the bench's plate loads take, (C1 + C2)*Vdd^2*f, over the same whole periods | at most 30 | 46.608 | uW | ff_hot | 32.17 | 46.608 | missed |
| the same at the slow corners | at most 20 | 19.159 | uW | ss_hot | 17.776 | 19.159 | met |
| the same, as a goal | at most 10 | 46.608 | uW | ff_hot | 17.776 | 46.608 | missed (stretch) |
| bounding box of the oscillator; with the clock driver's 3500 um2 it leaves the MIM arrays room inside the block's 30000 um2 | at most 1500 | 2014.9 | um2 | the bounding box of oscillator | 2014.9 | 2014.9 | missed |
| bounding box of the clock driver | at most 3500 | 3107.8 | um2 | the bounding box of clock_driver | 3107.8 | 3107.8 | met |
| largest charge that any switch sends back from its output to its input per period, as a share of the load charge per period | at most 5 | 4.6389 | % | ff_hot cload=10p iload=20u | 0.90231 | 4.6389 | met |
| least time between a switch being off (its gate within 0.3 V of the higher channel terminal) and the plate that its gate phase nests in starting to fall | at least 0 | -1.6611 | ns | ss_cold cload=10p iload=20u | -1.6611 | -0.46263 | missed |
| largest rise of a switch's well above its source while the switch carries more than a tenth of its peak current | at most 50 | 152.28 | mV | ff_hot cload=10p iload=20u | 58.28 | 152.28 | missed |
