Design review
=============

The plan was reviewed once before design work started. The findings keep their identifiers, and each row names the
test or run that covers it. A row marked open names the issue that will cover it. Severity is the review's.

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
       tests/test_clock_nesting.py, whose case with the nesting removed shows -6.9 ns of overlap. qrev_pc in the load
       bench stays open (issue 5)
   * - DR2
     - ff_hot with EN low. Parked sg13_lv drivers leak 12 to 18 nA/um, about 0.46 to 0.93 uA in all against 100 nA.
     - high
     - Everything left between VDD and VSS while disabled is sg13_hv. The lv oscillator and pre-drivers sit behind an
       EN-driven sg13_hv_pmos header, and small sg13_hv_nmos hold the plates low.
     - signoff row clock_disabled_current on the extracted clock cells, 44.4 nA at ff_hot against 50 nA. Row
       disabled_current of the block stays open (issue 6)
   * - DR3
     - ff_hot at 1 uA. VOUT reaches about 3.87 V and NMOS with a VSS body sit 3.8 to 3.9 V from it.
     - high
     - Row device_stress counts abs(Vgs), abs(Vgd) and abs(Vds) against 3.3 V. Diodes on n2 and VOUT are sg13_hv_pmos
       in the switch's well (stage2 is built so), and every device of the stage cells uses the rated lengths (0.6 um
       NMOS, 0.5 um PMOS), which the MOS template enforces.
     - open: light bench and row device_stress (issue 5)
   * - DR4
     - ff_hot at 35 MHz. With both pump nodes and all overheads, efficiency is 47 to 49 %.
     - medium
     - Oscillator ceiling of 25 MHz at both fast corners, efficiency budgeted at every corner.
     - signoff rows clock_freq_ceiling at every corner and clock_freq_ceiling_cold at the fast cold point (22.65 MHz).
       Row efficiency stays open (issue 6)
   * - DR5
     - A removed p+ ring leaves its NMOS within 20 um of a neighbouring ring, so the kit's LU.b passes.
     - medium
     - The block fault removes the n+ ring of a switch's own well (fails LU.a). The own LU.b script is tested on a case
       with no tie within 20 um.
     - open: rule script tests and the guard-ring fault (issue 7)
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
     - open: stage bench at ss_cold printing the well-to-source voltage (issue 5)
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
     - drc of stage1 and stage2 in ``signoff run signoff/dickson_pump.toml`` (run of 2026-12-23, see runs/). The alpha
       report with the well junction stays open (issue 6).
   * - DR11
     - Off bench at ss_cold. The true VDD current is 6 to 13 pA, under ngspice's default abstol.
     - low
     - Off figure from an operating point with EN low and abstol near 1e-15 A, printed with its sign.
     - open: off bench at every corner (issue 5)

Second review
-------------

The second review read the plan and the specification and simulated nothing. Its cases that hold for the plan are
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
       delivers power a negative current, so a 5 uA leak from VDD to VSS would read -5000 nA and pass the 100 nA row.
     - high
     - ivdd_na is the current flowing from the supply into the VDD pin, positive when VDD delivers power, which is the
       ngspice source current with its sign reversed. The rule stands in the pending row of disabled_current until the
       off bench exists.
     - tests/test_pump_figures.py (test_off_bench_reads_a_known_load_as_positive) runs the measurement lines of
       benches/off.sp and benches/clock_off.sp with a 1 uA load from VDD to VSS and reads +1000. Row
       disabled_current of the block stays open until the block is built (issues 5 and 6)
