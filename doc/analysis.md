# Charge pump analysis

We code the parallel-type (Dickson) pump of Design methodology of charge pump circuits (section 2.1, transient analysis, and section 2.2, steady state analysis) for any number of stages N in `pumpgen/model/analysis.py`, and hold it against ngspice with ideal switches (`pumpgen/model/ideal_bench.py`, decks under benches/analysis).

## Model and conventions

The pump has N stage capacitors C on nodes n1 to nN and an output capacitor on VOUT. Switch j joins node j-1 to node j, with node 0 being VDD and node N+1 the output. We keep the document's conventions:

- T is one clock phase, half the period. Phase A is the document's time n and phase B its time n'.
- Odd switches close in phase A and even ones in phase B. Stage capacitor k has its bottom plate at VDD in phase A when k is even and in phase B when k is odd.
- The output capacitor equals C. Every node carries Cp to ground, the output included.
- Each switch drops a fixed Vd. At the start of a phase the plates step, the closed switches share charge at once, and the load then draws Iout for the rest of the phase. While the output switch is closed, node N and the output carry the load together.
- The output Vout(n) is read at the end of the phase in which the output switch is open (the end of phase A for N = 3), which is the low point of the ripple.

The normalised inputs are alpha = Cp/C, beta = Vd/Vdd and x = T*Iout/(C*Vdd). The module derives every result symbolically with sympy from the charge moved in each phase, so that no formula is typed in.

## Transient

For the ideal pump (alpha = beta = x = 0) the state at time n is one voltage for each group of nodes that phase A joins. For N = 3 these are V1 (nodes 2 and 3) and Vo, and charge conservation gives

    V1(n+1) = (2*V1(n) + Vo(n) + 2*Vdd) / 4
    Vo(n+1) = (V1(n) + Vo(n) + Vdd) / 2

The copy of the document prints the first line over 2. Only the divisor 4 follows from its own charge equation and gives its eigenvalues, so we take the 2 as a copying fault.

| N | eigenvalues | limit of Vout |
|---|---|---|
| 1 | 1/2 | 2 Vdd |
| 2 | 3/4 | 3 Vdd |
| 3 | (2 +- sqrt 2)/4 | 4 Vdd (V1 = 3 Vdd) |
| 4 | (5 +- sqrt 5)/8 | 5 Vdd |

Starting with every capacitor empty, VDD and the plate drivers supply C*Vdd^2*(N+1)(N+2)(2N+3)/6 until the pump settles. Half of it stays in the capacitors (the sum of k^2/2 for k = 1 to N+1) and half is lost in the switches, 15 C*Vdd^2 each for N = 3. `tests/test_analysis.py` holds these figures for N = 1 to 5, and checks the eigenvalues for N = 1, 2 and 4 against an update matrix that the test builds from plate charges on its own.

## Steady state

The output follows the document for every N that we tested (1 to 4):

    Vout(n) = (N+1)(Vdd - Vd) - N*Cp/(C+Cp)*Vdd - (2N+1)*T*Iout/(C+Cp)

For N = 3 this is the document's 4Vdd - 4Vd - 3Cp/(C+Cp)*Vdd - 7T*Iout/(C+Cp). Of the load term, 2N*T*Iout/(C+Cp) is lost along the chain of stages and T*Iout/(C+Cp) is the output capacitor's own droop over the phase in which it stands alone. The coefficient 7 holds only with T as one phase (finding DR6). With T taken as the whole period the same drop would read 3.5, and mixing the two conventions doubles the predicted load drop.

The output is highest at the end of its joined phase, with 2N in place of 2N+1, and its time average has 2N + 1/8.

The inner node of the N = 3 pump does not follow the copy in full. At time n, node 2 is

    3Vdd - 2Vd - 2*Cp/(C+Cp)*Vdd - 4*T*Iout/(C+Cp)

against the copy's 3Vdd - 2Vd - 3Cp/(2(C+Cp))*Vdd - 7T*Iout/(2(C+Cp)). The copy's expression is (Vout + 2Vdd)/2, the relation of the ideal pump, with its Vout put in. Charge balance on the node itself gives 2 and 4. The Vd term agrees, and the two other terms stay in `tests/test_analysis.py` as listed misses (strict xfail).

## Efficiency

Over one period 2T, every switch carries the load charge q = 2T*Iout. A plate driver draws from VDD when its plate rises, C*Vdd*Cp/(C+Cp), and the share C/(C+Cp) of q while its node hands charge on. The charge drawn from VDD per period is therefore

    Q = C*Vdd * (N*alpha + 2(N+1+alpha)*x) / (1+alpha)

and the efficiency is Vout*Iout*2T / (Vdd*Q). Written as one minus a loss fraction, with Vout read at the top of the ripple, it becomes

    eta = 1 - (N*alpha + 2(N+1)(1+alpha)*beta*x + 4N*x^2) / (N*alpha + 2(N+1+alpha)*x)

This restores the lost layout of the copy's fraction. Every term that the copy shows is reproduced, but its 4Nx is 4N*x^2 in the derivation, so the copy has lost the exponent as well. A test of the term as printed stays in as a listed miss.

Only the x^2 term depends on where Vout is read:

| Vout read | x^2 term | N = 3, alpha = 0, x = 0.1 |
|---|---|---|
| at the top of the ripple | 4N*x^2 | 85.0 % |
| as the mean output, which the benches measure | (4N + 1/4)*x^2 | 84.7 % |
| at time n | (4N + 2)*x^2 | 82.5 % |

With alpha = beta = 0 the efficiency tends to 1 as x goes to 0, and with any alpha above 0 it tends to 0.

## Sizing form

With a clock period 1/f and an output capacitor much larger than C, the output no longer droops by itself and the load drop is

    N*Iout / (f*(C+Cp))

which is the document's 2N*T*Iout/(C+Cp) with T = 1/(2f). The extra T*Iout/(C+Cp) of the document's form belongs to its output capacitor of size C. We size the pump with this form, and the test `test_sizing_form_with_a_large_output_capacitor` derives it from the model.

## Ideal-switch benches

Each deck holds N stages of 8 pF at 20 MHz from 1.2 V, ngspice switches of 100 ohm, a DC source of Vd in series with each switch, Cp on every node and a DC load. The pump switches close 0.5 ns after a plate edge and open 0.5 ns before the next one. Every plate is driven from the VDD source through two switches, which leave it floating for 0.1 ns on each side of its edge, so the plate energy is drawn from VDD (finding DR7). Nodes start at the model's steady state, the run settles for 40 periods and measures 10.

Input power is printed three ways: the time-step weighted integral of v*i of VDD, VDD times the charge drawn over the window, and the model's prediction. `python -m pumpgen.model.ideal_bench grid` ran the test grid (N = 2 and 3, alpha 0, 0.05 and 0.1, beta 0 and 0.1, x 0.02, 0.05 and 0.1) on 2026-12-23 with these worst deviations:

| figure | worst deviation | bound in the tests |
|---|---|---|
| Vout(n) | -0.71 % of Vdd (N = 2, alpha 0, beta 0, x 0.1) | 1 % |
| mean output | -0.87 % of Vdd (N = 3, alpha 0, beta 0, x 0.1) | 1 % |
| efficiency | -0.29 points (N = 2, alpha 0, beta 0.1, x 0.1) | 1 point |
| input power against the model | -0.25 % (N = 3, alpha 0.05, beta 0.1, x 0.02) | 2 % |

The output errors grow with x, because the output capacitor droops through the 1 ns that the output switch stays open at each plate edge, which the model leaves out.

The same run gave the parasitic loss at N = 3, x = 0.05:

| plates | input power, alpha 0 | input power, alpha 0.1 | model |
|---|---|---|---|
| through switches from VDD | 92.16 uW | 148.50 uW | 92.16 and 148.71 uW |
| from pulse sources | 92.14 uW | 89.00 uW | 92.16 and 148.71 uW |

With switches the added input power is 56.3 uW against 56.6 uW predicted. Pulse sources take back on the falling edge the charge that they gave Cp on the rising one, so the loss disappears, which is why the benches drive plates through switches. The pulse decks are kept under tests/cases/analysis.

## Power measurement

`pumpgen/measure/power.py` integrates v*i with the trapezoid rule over a whole number of clock periods, with edges interpolated, and refuses a window of a fractional number of periods, empty or unequal vectors, time that runs backwards and raw files that it can't read. The plain sample mean is kept only to show its error. On our deck of the 1 kHz switched-capacitor example of How energy efficient are switched capacitors? (tests/cases/power), the run in `tests/test_power.py` gave a weighted loss in the two 10 ohm resistors of 8.42 uW, against 8.31 uW from the DC figures (supply power less output power). The plain mean gave 73.3 uW. ngspice takes steps down to about 30 ps at the switch edges there, so the plain mean is off by far more than the note's factor of two.

On the ideal-switch bench, the module reads the input power from the raw file within 0.5 % of ngspice's own `meas ... integ`.

## Figures

`python -m pumpgen.model.ideal_bench sweep` wrote the figures under doc/analysis on 2026-12-23. They show the output and efficiency against x for N = 1 to 4, alpha of 0.003, 0.02, 0.05 and 0.1, and beta of 0 and 0.1, with the model as lines and ideal-switch runs as points. The efficiency uses the mean output, as the benches do.

| N | beta 0 | beta 0.1 |
|---|---|---|
| 3 | ![](analysis/parallel_n3_beta0.png) | ![](analysis/parallel_n3_beta0.1.png) |
| 1 | ![](analysis/parallel_n1_beta0.png) | ![](analysis/parallel_n1_beta0.1.png) |
| 2 | ![](analysis/parallel_n2_beta0.png) | ![](analysis/parallel_n2_beta0.1.png) |
| 4 | ![](analysis/parallel_n4_beta0.png) | ![](analysis/parallel_n4_beta0.1.png) |
