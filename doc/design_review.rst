Design review
=============

The plan was reviewed before design by reviewers who had only the specification and the plan,
and a second set of cases was raised later from the same two documents. The table keeps each
failing case, its severity, the fix taken and the run that covers it. A run named here is either
part of ``make test`` (and so of CI) or recorded in the README with the command that made it.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The MIM corner moves Cb by 10% against a sensor that does not move, so at slow and
       setting 8 a sensor 0.5 pF above nominal Cb reads 0, and at fast the range stops short of
       31 pF.
     - serious
     - Benches place Cs against the bank's value at the corner (nominal times the corner's MIM
       factor and the base trim). Every bank unit carries the 4-bit proportional trim CBTRIM
       (0.89 to 1.12 of nominal in 1.55% steps).
     - ``conversion`` at slow and fast at setting 8 (code_step, min_step); the bench places Cs
       against 27 pF times 1.1 or 0.9 and the nominal base trim; CBTRIM in ``analog/cdc_cbase.spice``.
   * - R2
     - Fixed charges (pad, NINT parasitic, mirror gate charge) add 20 to 40 codes at
       setting 0 and break the model's agreement.
     - serious
     - A pad-compensation MIM in the bank, NINT budgeted at 50 fF, a designed pedestal N0 of
       about 8 codes, all terms carried by the model.
     - ``conversion`` code_1pf with the kit pad's capacitance on CS (the pad itself stops ngspice
       in long transients, doc/notes/cdc_cbase-pad-stall.rst) and its printed pedestal
       ``s0_n0_codes`` and ``s8_n0_codes``; ``discharge`` prints Cint's share of NINT's
       capacitance (``cint_share``), from which NINT's own capacitance follows.
   * - R3
     - A full 4 pF at setting 8 needs exactly 512 packets and would read OVR.
     - serious
     - The count runs to 528 packets in a 536-cycle frame and the pedestal places a setting's
       4 pF on about codes 8 to 520.
     - Controller test ``make test-rtl`` (stop after 527 and 528 packets, OVR with no crossing);
       ``power`` converts Cb + 3.9 pF and prints the frame's code.
   * - R4
     - The boosted OTA left 13 to 15% of each sample unsettled at slow.
     - serious
     - Boost sized for four time constants at slow, applied in PHI2 of the sample cycles.
     - ``ota_pm`` prints the boost gm from its operating point (gm_boost_us, 77.6 at slow);
       ``conversion`` code_step at slow.
   * - R5
     - The power row left out the controller.
     - serious
     - The power bench adds the controller's power from OpenSTA on the mapped netlist, with the
       frame's activity from Icarus; the controller's flip-flops are clock-gated with the kit's
       ICG (0.31 uW before, 0.125 uW after).
     - ``power`` (analog_uw, controller_uw, total_uw: 0.351 uW at tt).
   * - R6
     - The discharge row as planned needed hours of CPU, and its bench injected an ideal
       current into NINT.
     - serious
     - Full scale is the ratio of the sampling step through the real bank (two frames with
       sensors 1 pF apart) to a 16-packet step, with TRIM taken from the trim law and checked
       once more. The bench drives the chain's switch phases itself, so a sample costs four
       short runs instead of whole conversions.
     - ``discharge``; CPU time of every bench in the README.
   * - R7
     - The mirror charge and the VREF charge were missing from the power budget.
     - minor
     - Budget corrected; VREF charge listed outside the power row.
     - ``power``.
   * - R8
     - The follower loop's margin at its idle point hides the pole that a packet's current
       brings.
     - minor
     - ``ota_pm`` also forces 10, 20 and 40 nA at X and prints the worst margin.
     - ``ota_pm`` pm_discharge_deg.
   * - R9
     - A +/-20% mirror trim left too little for the spread of 40 samples at fast.
     - minor
     - Trim -25% to +23% in 16 steps, mirror units of at least 43 um^2 and 86 um^2.
     - ``discharge`` at slow, typical and fast.
   * - R10
     - The OTA configuration switches changed on one edge and put up to 27 fC on NINT.
     - minor
     - Break before make: the OTA is disconnected for a whole cycle (cycles 0 and 6) before it
       is connected in its next configuration.
     - Controller test ``make test-rtl`` (the two configurations never overlap).

Second set of cases
-------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - OTA offset times Cs + Cb adds up to 74 codes at setting 8 and pushes 31 pF into OVR.
     - serious
     - Still open. The conversion bench shows the term: the pedestal at setting 8 is larger than
       at setting 0. Chopping the OTA across the four samples is the planned fix.
     - Listed in ``signoff/pending`` (key ``offset_chop``).
   * - 2
     - A 4-bit CBTRIM step cannot hold both 5 pF and 31 pF inside the code range on every die.
     - serious
     - Still open. A finer base trim with a joint budget of trim step, gain residue and
       pedestal spread is planned; the trim procedure that would check 5 pF and 31 pF is not
       built.
     - Listed in ``signoff/pending`` (key ``cbtrim_range``).
   * - 3
     - The mirror's start-up charge depends on the previous code.
     - serious
     - Packets keep running, with NINT parked at VREF, from the stop to the end of every frame
       and for 16 cycles after reset, so the mirror is idle for the same 8 cycles before
       every count.
     - Controller test ``make test-rtl`` (priming parks NINT and runs packets).
   * - 4
     - A setting above the sensor drives NINT about 0.5 V above VDD.
     - serious
     - NINT is parked at VREF as soon as the count stops, so the overdrive lasts until the first
       check instead of the whole frame. The conversion bench runs the case (setting 8 with the
       sensor 3 pF below its base) and prints the code and NINT's peak.
     - Rows ``below_range`` and ``nint_below_range`` of ``signoff/cdc.toml``.
   * - 5
     - The supply bench at Cb + 1 pF sees a quarter of the full-scale error.
     - minor
     - The supply bench scales the code shift at 1 pF by four to the top of the range and
       prints that as code_shift (0 codes at tt in CI).
     - ``supply`` (code_shift and code_shift_1pf).

Findings on the first build
---------------------------

The first transistor build was read as netlists and waveforms, and the revised plan was read
again by a reviewer who had only the specification and the plan.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R11
     - At fast the off lv switches on X and Cref leak nanoamperes, the mirror copies that into
       NINT, and the packet step reads double (code_step 61).
     - serious
     - Both Cref switches, the follower-gate clamp, NINT's own switches in cdc_integrator and
       the bank's switches on NINT are thick-oxide, which leave X with about 10 pA and the bank
       with 0.3 pA at fast. The mirror has longer units and MIN is parked at VDDH while the
       follower is off, which bring its idle output into NINT from 58 pA to about 5 pA at
       fast. The architecture's T switch at X was not needed.
     - Rows ``idle_drift`` and ``packet_error`` (``discharge``) at tt, slow and fast;
       doc/notes/cdc_core-switch-leakage.rst.
   * - R12
     - X ends PD2 above VREF, by 17 mV at tt and more at fast, so every packet carries a gain
       term that moves with corner.
     - minor
     - None in the circuit yet. The bench prints the term and the mirror trim absorbs it at a
       corner.
     - ``discharge`` x_end_mv at every corner.
   * - R13
     - Sampling at slow and setting 8 ends 8.3% short, and the residual differs by setting.
     - serious
     - Settling is held to 1% at settings 0 and 8, and full scale is judged at both settings
       with one TRIM code.
     - Row ``sampling_error`` and ``full_scale`` (``discharge``).
   * - R14
     - A packet run stopped on a time step at the cycle where plate A is tied to VDD.
     - minor
     - Not removed. The stops fall on clock edges, where ngspice fails to converge at the first
       point after a breakpoint; a run that stops is run again with a smaller largest step, and
       every bench prints its attempts. At fast the conversion at Cbase + 1.5 pF stops at the
       same instant with every step tried (doc/notes/bench-comparator-stall.rst).
     - ``discharge`` most_attempts, ``conversion`` attempts a conversion; ``signoff/pending``
       (key conversion_stall and the fast conversion rows).
   * - R15
     - TRIM steps, the pad compensation and the comparator offset left no room for both 5.0 pF
       at setting 0 and 31.0 pF at setting 8 inside the code range.
     - serious
     - A 544-packet count in a 552-cycle frame, a pedestal of about 16 codes and a 6-bit
       CBTRIM over -15% to +15%.
     - Row ``range_margin`` (``discharge``, 40 samples a corner); controller test for the
       frame and the count.
   * - R16
     - Chopping cannot be built in a single-ended folded cascode.
     - serious
     - The OTA offset is taken as a gain error (TRIM) and a scale error of Cb (CBTRIM).
     - Row ``range_margin`` under mismatch.
   * - R17
     - The offset equation counted the offset once too often.
     - minor
     - The sampling and discharge offsets are kept apart in the equation and in the model.
     - The model, not built yet (``signoff/pending``).
   * - R18
     - The drawn core's own row could not load X or break the loop.
     - serious
     - X, FG and INM become labelled pins of the drawn cdc_core, with the X-to-INM switch on
       its own enable.
     - Row ``core_pm_discharge`` of ``signoff/core.toml`` (``benches/core_pm.sp``, loop opened
       between the X and INM pins with XLINK off), on the extraction of the drawn cell.
   * - R19
     - The CPU bill was never added up.
     - serious
     - Bench by bench from CI's measured times in the README; mismatch only through the
       bench-driven chain; whole conversions only in the rows that name them.
     - The CPU table in the README.

Proposed below-range check
--------------------------

NINT rises above VDD when the sensor is below the selected base (row ``nint_below_range``,
1.55 V at fast). The fix proposed is a small PMOS-input comparator that checks plate A against
VREF less about 60 mV before the lift, so that the controller skips the lift and reports code 0.
The proposal was reviewed, before any of it was built, against the specification and the plan
alone. It is built as cdc_check (doc/notes/cdc_check-below-range.rst) with one change: it
compares plate A with NINT, because VREF dips and NINT moves away from VREF within the check's
decision time at the start of PHI1.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - Strobed in the break cycle, the check reads plate A while plate A and NINT float
       together on about 0.1 pF: leakage (about 41 mV for 1 nA over 4 us at fast), switch
       charge and the check's own kickback move plate A but not the voltage across Cint, so at
       fast a sensor 1.3 pF below its base is not caught and NINT reaches about 1.46 V.
     - serious
     - Strobe in the closing PHI1 of the last sample cycle, while the OTA still holds NINT and
       drives plate A.
     - Controller test ``make test-rtl`` (the check strobe falls only in the last sample cycle,
       with the OTA in its integrator configuration); ``conversion`` at tt, slow and fast prints
       plate A and NINT at the strobe (``*_check_platea_v``, ``*_check_nint_v``,
       ``*_check_cint_mv``).
   * - B2
     - The rows proposed (3 pF below the base, and the check alone between sources) cannot see
       B1: the worst peak comes from a sensor just above the trip point.
     - serious
     - Conversions at fast with the sensor about 0.6, 0.9 and 1.3 pF below the base, each
       printing plate A and NINT at the strobe, and a case at the bottom of the range that must
       read the pedestal, not 0.
     - ``conversion`` at tt, slow and fast: ``near_below_0p6``, ``near_below_0p9``,
       ``near_below_1p3`` and ``s8_at_base`` (code 16 at fast); ``below_nint_peak_v`` is the
       highest NINT over every case below the base (1.373 V at fast, from the 0.6 pF case).
   * - B3
     - The check's output collapses on the falling PHI1 edge that clocks the controller.
     - minor
     - An output set-reset latch, as in cdc_comparator.
     - The NAND set-reset latch in ``analog/cdc_check.spice``, read by the controller 4 us after
       the strobe; ``conversion`` cases at 0.9, 1.3 and 3.0 pF below the base read code 0 with
       DONE at 204.2 us, the end of the break cycle.
   * - B4
     - A capacitor step on one input cannot set the threshold: on VREF it divides by 46 pF, on
       plate A by a parasitic that the schematic lacks.
     - minor
     - Unequal input devices, or a step on an inner node.
     - One input unit on plate A against four on NINT; ``signoff sim benches/check.toml check``
       (threshold_mv 56.0 at tt, 50.1 at slow, 64.9 at fast).
   * - B5
     - Reusing the stop path gives code 1023, a stale OVR and no DONE edge through the result
       clock gate.
     - minor
     - An explicit branch for code 0 with OVR cleared and DONE set, and its condition in the
       clock gate; the model and the Icarus bench drive the new input.
     - Controller test ``make test-rtl`` (code 0 with OVR cleared after an overflow, DONE two
       cycles after the check, no lift and no count in that frame, the next frame converts); the
       controller power bench drives the new input. The model is not built.
   * - B6
     - A 30 mV lower bound on the threshold leaves about 11 mV against false code 0 at slow.
     - minor
     - Removed by the strobe of B1.
     - ``conversion`` ``s8_at_base``: 16 at tt and fast, 1 at slow, with 3 to 4 mV across Cint at
       the strobe against thresholds of 50 to 65 mV.

Findings on the controller's flow, the logic bench, the trim and the model
--------------------------------------------------------------------------

These cases came up while the controller was taken through the flow, while its self-checking
bench was first run with the model, while the production trim was written and while the model's
block benches were built.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - Yosys recoded the phase register one-hot, so the first falling PHI1 after an
       asynchronous RST_N release moved two flip-flops; a release inside the removal window of
       one of them leaves no phase bit set and the converter held in reset.
     - serious
     - ``fsm_encoding = "none"`` on the phase register, which keeps Idle and Prime one bit
       apart; the SDC bounds the release to 100 ns (doc/notes/cdc_ctrl-state-encoding.rst).
     - ``flow`` (two phase flip-flops in the routed netlist, setup slack of the RST_N bound);
       ``make test-rtl``.
   * - C2
     - The stock clock tree of buf_4 cells and delay buffers raised the controller's power from
       0.126 to 0.208 uW.
     - minor
     - A tree of buf_1 without latency balancing, hold repair on the short paths
       (doc/notes/cdc_ctrl-clock-tree-power.rst).
     - ``flow`` (hold slack 0.126 ns at fast); ``power`` (controller 0.169 uW from the routed
       netlist).
   * - C3
     - A sensor 0.5 pF under the base is not caught by the below-range check (threshold about
       55 mV, 0.55 pF) and reaches the count with NINT above plate A.
     - minor
     - None needed: the count stops at its first comparison with code 0 and no OVR
       (doc/notes/bench-logic-below-threshold.rst).
     - ``logic`` (the 0.5 pF case under the base of setting 3); ``conversion`` near-below cases.
   * - C4
     - Code 0 cannot tell a sensor at the bottom of a setting from one below it, so a trim that
       reads code 0 would fit a wrong line.
     - minor
     - The trim refuses code 0, code 544 and OVR as readings.
     - ``tests/python/test_trim.py`` fault cases.
   * - C5
     - The nominal CBTRIM law is off by up to 80 codes at 31.0 pF when the bank is 15% off, so a
       trim that predicts CBTRIM from the law picks the wrong code.
     - serious
     - The trim fits the bank's scale from the nine settings' code-0 capacitances before it
       picks CBTRIM (doc/trim.rst).
     - ``tests/python/test_trim.py`` synthetic parts with bank errors of -12.5% to +14%.
   * - M1
     - After its park the mirror delivers under a tenth of a packet for the first 13 packets of
       a count, so codes 1 to about 13 never occur, and with TRIM picked nearest 512 from above
       the bottom 0.1 pF of settings 4 to 8 read 0 (model INL about 110 fF).
     - serious
     - The model bench takes TRIM from below 512 (doc/notes/model-range-bottom.rst). The
       trim fingers now share one cascode node, so the mirror settles within 16 packets at every
       code (D1 below); in the CI run on commit 0f8039a a sensor at the base of setting 8 read
       22, 23 and 20 at tt, slow and fast, where the conversions at + 0.5 and + 1.5 pF
       extrapolate to 21.5, 23.5 and 20.5.
     - ``model`` (inl_ff); ``conversion`` (s8_at_base_code against s8_n0_codes).
   * - M2
     - Block benches driven by ideal phase sources miss the charge that cdc_drivers' edges put on
       plate A: 4.9 mV at fast and setting 0, about 5 codes of agreement.
     - minor
     - The model's block benches run through cdc_drivers from the controller's enables. The
       discharge bench still drives the phases through 1 kOhm and 10 ns edges.
     - ``model`` (agreement 1 code at tt in the CI run on 6a8250c).

Findings under mismatch on the drawn core
-----------------------------------------

These cases came up in the 40-sample discharge runs on the drawn core, after the corners and the
layout had landed.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - Each trim bit's fingers drained into a cascode of their own; bit 0's single finger (about
       40 pA) had to charge its cascode's source alone, so codes with bits 0 to 2 took 64
       packets to settle at fast, the trim law bent, and three fast samples missed full_scale
       at TRIM 8.
     - serious
     - Every output finger drains into one node, DSUM, the source of the five cascodes in
       parallel; every code settles within 16 packets, and the discharge bench warms up for 20
       (doc/notes/cdc_mirror-shared-cascode.rst).
     - Row ``full_scale`` (``discharge``, 40 samples at tt, slow and fast); ``signoff/core.toml``
       DRC and LVS of the changed mirror.
   * - D2
     - The OTA's boost comes from a 1:5 mirror of 0.5 um2 units, whose mismatch halved the boost
       in one slow sample of 40; its setting-8 samples settled 8% short, and settings 0 and 8
       then differed by more than one TRIM code can cover.
     - serious
     - Mirror units of nine times the area at the same W/L; the boost current is unchanged
       (doc/notes/cdc_bias-boost-mirror-mismatch.rst). Two slow samples remain about 3% short
       at setting 8.
     - Row ``full_scale`` at slow (``discharge``, 40 samples: 500.9 to 526.1 in the CI run on
       commit db0cea6).
   * - D3
     - A fault in the bank (a second plate on the 2.75 pF unit) must show in the model's rows.
     - minor
     - The [[fault]] entry ``cbase_unit_second_plate`` reruns the model bench at every corner.
       The model's two-point trim now places its points above each setting's base as the
       netlist's bank gives it, so that the displaced range of setting 1 gives a line and an
       overlap figure: -0.77 pF at tt (``signoff sim signoff/cdc.toml model --corner tt`` on a
       patched copy), where nominal points would read code 0 and give no figure, which signoff
       does not count as a caught fault.
     - ``faults`` check of ``signoff/cdc.toml`` (caught in the CI run on commit db0cea6,
       overlap -0.77 to -0.62 pF); doc/notes/model-bench-fault-figure.rst.
   * - D4
     - A part trimmed at 27 C read 5% low at ff, 70 C.
     - serious
     - Sinks held out of triode by one hv cascode diode; 45 nA tail
       (doc/notes/cdc_ota-normal-cascode-bias.rst).
     - ``full_scale``, TRIM held from 27 C; one fast value still low
       (doc/notes/cdc_ota-boost-gain-hot.rst).
   * - D5
     - OTA margin under 55 deg with the sensor off NINT (PHI1) and at 0 C.
     - minor
     - Folded branches at 1.5 times their current (doc/notes/cdc_ota-fold-current.rst).
     - ``ota_pm`` PHI1 case; rows ``pm_integrating_cold``, ``pm_discharge_cold``; crossings.
   * - D6
     - The discharge bench read NINT to 10 uV, 0.15% of a packet step.
     - minor
     - Measures printed at seven digits (doc/notes/bench-discharge-print-precision.rst).
     - ``tests/python/test_discharge.py``; rows ``full_scale``, ``packet_error``, ``idle_drift``.
