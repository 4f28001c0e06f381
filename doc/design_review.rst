Design review
=============

The plan was reviewed before design work started (DR1 to DR11), and again after the first schematic measurements of
the block (DR12 to DR22). SR1 comes from a review of the plan and the specification alone, C1 to C10 from a
review of the pump core's schematic and code, and M1 from mismatch runs at ss_cold. The findings keep their identifiers, and each row names the test or run
that covers it. A row marked open names the issue that will cover it. Severity is the review's.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix in the design
     - Covered by
   * - DR1
     - Output switch at tt, 20 MHz, 2 ns dead time. When CK1 falls, n1 drops while n2 is still high, the pull-down
       turns on and the switch conducts from VOUT back into n2 (2.2 pC back per period against 1.0 pC of load).
     - high
     - Gate-drive pull-downs take gate phases nested inside the plate phases. The output switch's phase is lifted onto
       n1 by a bootstrap capacitor. The stage cell brings the pull-down gate (PD) and its reference (PDS) out as ports
       for this.
     - signoff row gate_nesting at every corner on the extracted clock cells (0.95 ns worst, ff_hot), and
       tests/test_clock_nesting.py, whose case with the nesting removed shows -6.9 ns of overlap. The load bench's
       qrev_pc, held by the project row reverse_charge to 5 %, is under 0.01 % at tt, ss_hot and ff_hot on the
       schematic and 0.021 % at ss_cold with the extracted clock cells. The case tests/cases/pump/no_nesting, with
       every pull-down and lift on the plates instead of the gate phases, sends back 43 % of the load charge through
       stage2 and 37 % through the output switch at tt (runs/2026-12-24-pump-core.md)
   * - DR2
     - ff_hot with EN low. Parked sg13_lv drivers leak 12 to 18 nA/um, about 0.46 to 0.93 uA in all against 100 nA.
     - high
     - Everything left between VDD and VSS while disabled is sg13_hv. The lv oscillator and pre-drivers sit behind an
       EN-driven sg13_hv_pmos header, and small sg13_hv_nmos hold the plates low.
     - signoff rows clock_disabled_current on the extracted clock cells (28.2 nA at ff_hot against 50 nA) and
       disabled_current on the block's extraction (28.5 nA at ff_hot against 100 nA)
   * - DR3
     - ff_hot at 1 uA. VOUT reaches about 3.87 V and NMOS with a VSS body sit 3.8 to 3.9 V from it.
     - high
     - Row device_stress counts abs(Vgs), abs(Vgd) and abs(Vds) against 3.3 V. Diodes on n2 and VOUT are sg13_hv_pmos
       in the switch's well (stage2 is built so), and every device of the stage cells uses the rated lengths (0.6 um
       NMOS, 0.5 um PMOS), which the MOS template enforces.
     - signoff row device_stress on the schematic at every corner, 3.07 V worst at ff_hot. The light bench's post
       script counts every transistor of the stages and the block (pumpgen.measure.stress.pump_devices) and writes each one's
       figure beside the run. tests/test_stress.py fails the figure when a device's waveform is left out, and counts a
       block-level transistor. The stage2 pull-down is cascoded by an sg13_hv_nmos with its gate at VDD (C2)
   * - DR4
     - ff_hot at 35 MHz. With both pump nodes and all overheads, efficiency is 47 to 49 %.
     - medium
     - Oscillator ceiling of 25 MHz at both fast corners, efficiency budgeted at every corner.
     - signoff rows clock_freq_ceiling at every corner and clock_freq_ceiling_cold at the fast cold point (23.24 MHz).
       Row efficiency is missed on the block's extraction and listed in signoff/pending
   * - DR5
     - A removed p+ ring leaves its NMOS within 20 um of a neighbouring ring, so the kit's LU.b passes.
     - medium
     - The block fault removes the n+ ring of a switch's own well (fails LU.a). The own LU.b script is tested on a case
       with no tie within 20 um.
     - rules/own_rules.py, run by ``make rules`` on every built layout in .ci/run, reads LU.b strictly: every point of
       an N+ area within 20 um of a tie. tests/test_own_rules.py flags the stage-like case with its p+ ring removed and
       no other tie (test_stage_without_any_tie), and the case with a neighbouring ring near one corner only
       (test_stage_with_a_neighbour_near_one_corner), which the kit's deck passes (test_kit_deck_passes_the_neighbour_case,
       run on the kit's deck). The fault tests/faults/no_well_ring.patch removes the n+ ring of the stage generator's
       well, and signoff's faults check holds it to fail drc on stage1 (LU.a, 4 markers in a run of the kit's rules on
       the patched stage1)
   * - DR6
     - 7*T*Iout/(C+Cp) for N = 3 holds only with T as one clock phase. Mixing conventions doubles the load drop.
     - medium
     - The analysis keeps the document's T. Sizing uses N*Iout/(f(C+Cp)).
     - tests/test_analysis.py (test_output_coefficients_for_three_stages, test_load_coefficient_takes_t_as_one_phase,
       test_sizing_form_with_a_large_output_capacitor) and tests/test_ideal_bench.py (test_simulation_meets_the_model)
   * - DR7
     - Pulse-source clocks take back their charge on falling edges, so Cp costs nothing in the ideal-switch bench.
     - medium
     - Plates are driven from a VDD source through ideal switches.
     - tests/test_ideal_bench.py (test_parasitic_loss_is_drawn_from_vdd, and test_pulse_clock_hides_the_parasitic_loss
       on the pulse-clock decks under tests/cases/analysis)
   * - DR8
     - Cross-gated well pair at ss_cold. During conduction the well floats 0.27 to 0.33 V above the source and VOUT
       falls to 2.51 V.
     - medium
     - The source-side well switch (well_source) is gated from the switch's gate G, and the other (well_cross) is
       gated from IN. Both are in the stage cells, and LVS holds their wiring.
     - the load bench prints each switch's well rise above its source while its gate phase is high and it conducts
       (well_stage1_mv, well_stage2_mv, well_output_mv), held to 50 mV by the project row well_to_source: 6.4 mV worst
       on the schematic at tt, ss_hot and ff_hot, and 3.5 mV at ss_cold with the extracted clock cells
       (runs/2026-12-24-pump-core.md). The well_source devices are 2 um wide
   * - DR9
     - Frequency floor checked only at ss_cold, while a long-channel ring is slowest at ss_hot.
     - low
     - Floor at both slow corners and ceiling at both fast corners.
     - signoff rows clock_freq_floor and clock_freq_ceiling at all four corners on the extracted layout (12.20 MHz
       worst, ss_hot)
   * - DR10
     - nBuLay grown under NWells breaks NBL.c and NBL.f where wells sit at NW.b1, and the well junction is missing
       from Magic's extraction and from alpha.
     - low
     - The technology module reads NBL.c to NBL.f with every other rule from the kit. The kit's deck grows nBuLay as
       NWell sized by -1.495 um and then +0.495 um, so the buried layer lies 1 um inside wells about 3 um wide or more,
       not around them. The stage generator asserts NW.e1, NW.f1 and NBL.f for its rings with that growth.
     - drc of stage1, stage2 and output_stage in ``signoff run signoff/dickson_pump.toml``. pumpgen.model.alpha adds the
       well junction from the kit's ddnwpsub diode to each node's extracted capacitance, and with --whole takes the
       wiring from the block's own extraction (doc/sizing.md).
   * - DR11
     - Off bench at ss_cold. The true VDD current is 6 to 13 pA, under ngspice's default abstol.
     - low
     - Off figure from an operating point with EN low and abstol near 1e-15 A, printed with its sign.
     - signoff row disabled_current on the schematic at every corner, from an operating point with EN low and
       abstol 1e-15 A, printed with its sign: 0.025 nA at ss_cold to 44.6 nA at ff_hot. A shunt of 1e13 ohm on every
       node lets the operating point converge at tt and ss_cold, and a .nodeset puts the pump nodes at VDD, where they
       settle with EN low

Review of the plan and the specification
----------------------------------------

This review read the plan and the specification and simulated nothing. Its cases that hold for the plan are
kept here.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix in the design
     - Covered by
   * - SR1
     - The plan prints ivdd_na with its sign but says not which direction is positive. ngspice gives a supply that
       delivers power a negative current, so a 5 uA leak from VDD to VSS would read -5000 nA and pass the 100 nA limit.
     - high
     - ivdd_na is the current flowing from the supply into the VDD pin, positive when VDD delivers power, which is the
       ngspice source current with its sign reversed. The rule stands in the pending row of disabled_current until the
       off bench exists.
     - tests/test_pump_figures.py (test_off_bench_reads_a_known_load_as_positive) runs the measurement lines of
       benches/off.sp and benches/clock_off.sp with a 1 uA load from VDD to VSS and reads +1000. Row
       disabled_current of the block stays open until the block is built (issues 5 and 6)

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix in the design
     - Covered by
   * - DR12
     - ss_cold start-up from 0 V: each pull-up's gate sat on n(k-1), so the switch stayed on past its phase and
       VOUT was 0.09 V after 6 us.
     - high
     - Every pull-up is driven by its pull-down's gate phase: stage1's directly from G2, stage2's and the output's
       through a node PU that a lift capacitor drops with the phase, reset to the stage output by a long lift device
       while the switch conducts. A hold pull-up gated from IN is kept as a backstop.
     - signoff rows startup, switch_turn_off and reverse_charge. On the schematic start-up takes 0.80 to 4.23 us; at
       ss_cold the schematic clock driver does not run (C1). With the extracted clock cells start-up at ss_cold takes
       3.03 us (runs/2026-12-24-pump-core.md)
   * - DR13
     - ff_hot at 1 uA: the stage2 pull-down saw 3.83 V.
     - high
     - Cascode sg13_hv_nmos with its gate at VDD in stage2, which is a cell of its own.
     - signoff row device_stress (3.07 V at ff_hot)
   * - DR14
     - The plan gave the clock cells 19 uW at tt. They drew 71 uW at tt and 111 uW at ff_hot of their own and took
       13370 um2.
     - high
     - A new clock driver (sg13_lv plate stages behind one sg13_hv header, plate-gated latches, sensed gate phases)
       and a new oscillator (five starved stages on a beta multiplier), 5021 um2 together.
     - signoff rows clock_own_power, clock_own_power_slow, clock_own_power_goal, oscillator_area and
       clock_driver_area: 28.9 uW at tt and 16.0 to 17.2 uW at the slow corners are met; 42.1 uW at ff_hot and the
       oscillator's 1998 um2 are listed in signoff/pending (runs/2026-12-24-clock-budget.md)
   * - DR15
     - The output switch sent back 19 % of the load charge at tt.
     - medium
     - As DR12.
     - signoff row reverse_charge, under 0.01 % at every corner that runs
   * - DR16
     - The ss_cold start-up bench began from a failed operating point with VOUT at -2.16 V.
     - high
     - Start-up and light benches run with uic from every node at 0 V while VDD ramps up. The load bench starts from
       .ic with a shunt that lets its operating point converge. Every post script checks each pump node's first
       sample against the deck's .ic within 10 mV and prints it, and the load bench fails when VOUT moves more than a
       tenth of the ripple between the first and last period of its window.
     - tests/test_load_figures.py and tests/test_pump_figures.py (start state 9.9 and 10.1 mV off, drifting and
       settled waveforms)
   * - DR17
     - The load run took 197 to 285 s at tt.
     - medium
     - 3 us at 0.1 ns with KLU and a start at the fitted steady state.
     - 55.9 s for one load run at tt on the schematic, alone on the machine (runs/2026-12-24-pump-core.md). With the
       extracted clock cells a run has not been timed alone, so the target is still open there
   * - DR18
     - Stage2's pull-up on a VDD-based copy of G1 took 18 ns to turn the switch off at ss_cold.
     - high
     - PU2 is reset to N2 while the switch conducts and drops by about 0.9 VDD with G1, so its drive is referenced to
       N2 and stays within 3.3 V of every terminal.
     - signoff row switch_turn_off, missed and listed: with the new clock cells on the block's schematic the stage2
       and output switches are off 0.30 to 1.14 ns after their plate starts to fall, and send back at most 3.5 % of
       the load charge (row reverse_charge, met)
   * - DR19
     - The output pull-up on a VDD-based copy held the switch half on at tt.
     - high
     - As DR18, referenced to VOUT.
     - as DR18
   * - DR20
     - A 30 uW clock limit at every corner leaves the slow corners under 50 %.
     - medium
     - Clock rows at 20 uW at the slow corners and 30 uW at tt and ff_hot.
     - signoff rows clock_own_power and clock_own_power_slow, as DR14
   * - DR21
     - The plan's CI estimate counted 44 load runs.
     - medium
     - Mismatch runs at the typical corner only, 14 load runs in all.
     - CI on 2 cores took 1154 s, of which signoff 1011 s (runs/2026-12-24-pump-core.md)
   * - DR22
     - The start-state check would fail the ss_cold start-up bench on every run.
     - low
     - Start-up runs with uic from 0 V.
     - tests of the start-state check on the start-up and light post scripts

Review of the pump core
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix in the design
     - Covered by
   * - C1
     - The pump did not start at ss_cold; the switch turn-off waited for the plate.
     - high
     - As DR12 and DR18.
     - signoff rows startup, switch_turn_off and reverse_charge. With the new clock cells the block's schematic gives
       every figure at ss_cold (start-up 3.38 us); switch_turn_off is listed as DR18
   * - C2
     - Stage2 pull-down stress.
     - high
     - As DR13.
     - signoff row device_stress
   * - C3
     - Reverse charge at the output switch.
     - medium
     - As DR15.
     - signoff row reverse_charge
   * - C4
     - device_stress left out the block's own transistors.
     - high
     - pump_devices reads the block's devices as well as the stages'.
     - tests/test_stress.py (a block-level transistor counted, and failing when its waveform is missing)
   * - C5
     - A bench could start from a state it did not ask for.
     - high
     - As DR16.
     - as DR16
   * - C6
     - No steady-state check on the load bench.
     - medium
     - As DR16.
     - as DR16
   * - C7
     - Figures came from a deck that no commit held.
     - medium
     - Every run report names the commit of each deck.
     - runs/2026-12-24-pump-core.md
   * - C8
     - Run time.
     - medium
     - As DR17.
     - as DR17
   * - C9
     - No pending row for the DR8 bench or the alpha report, a wildcard in the wrong place, and a sizing test that read
       its expected sizes from the file under test.
     - low
     - Rows well_to_source and unbuilt:dickson_pump:alpha_report, serial_pump:spec:* with the serial block's row, and
       hard-coded sizes.
     - signoff/pending, tests/test_sizing.py
   * - C10
     - A wrong figure in an xfail reason, this document's opening, and a README that called the block unbuilt.
     - low
     - Corrected.
     - tests/test_clock_nesting.py, this document, README.md

Mismatch at ss_cold
-------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix in the design
     - Covered by
   * - M1
     - Under mismatch at ss_cold the block's clock ran from 7.8 to 15.4 MHz, the clock bench lost gate phases, and VOUT fell to 2.41 V.
     - high
     - A 1:16 reference with 2 um NMOS bias devices.
     - rows vout_loaded_mc_ss_cold and gate_every_pulse_mc
