===========================
lewstim design review table
===========================

1. Scope
========

The plan of the channel was reviewed before any circuit existed, by working
concrete cases through it by hand. A second reading of the plan against the
specification added three cases later. Each finding below was fixed in the
plan or in the design, and names the test or run that covers it. A test that
is not built yet is marked pending, and the same item stands in
signoff/pending.

2. Findings
===========

The table below lists every finding with its failing case, its severity, the
fix and the covering test.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The half-step trim unit was on during the search and off afterwards,
       so the search ended 0.5 to 1.5 steps low (-2.4 % at ibias_scale 1.1).
     - high
     - half stays off during the search and is switched on for good at
       cal_done, which centres the result within half a step.
     - Row fs_calibrated (startup bench, four corners, three bias points).
       Controller testbench case sweeping the untrimmed error across two trim
       steps and checking the residue against half a step.
   * - 2
     - The untrimmed full-scale error was to be read from the startup bench,
       which refuses pulses before calibration.
     - high
     - The trim bench measures full scale at the reset code 16 with half off,
       at ibias_scale 0.9, 1.0 and 1.1.
     - Row fs_untrimmed (trim bench).
   * - 3
     - With the DAC off during calibration only 63 uA flowed in the array's
       source rail, so the rail drop at 1 mA (about -0.8 % for 1 Ohm) was
       never trimmed out.
     - medium
     - Calibration runs with code 63 forced and the bridge in park1. The
       layout keeps the shared return at 0.25 Ohm or less, with the reference
       diode's source taken from the array.
     - Row fs_calibrated on the schematic now. The extracted core and the
       hand calculation of the rail resistance are pending with the layout.
   * - 4
     - Phase commands were not sequenced, so a pulse straddling cal_done got
       48 cycles of A and 50 of B (about 2 nC net).
     - medium
     - The controller owns the sequence: a synchronised request, width
       latched at the start, fixed counts, and requests ignored before
       cal_done, during a pulse and with amp 0.
     - Row net_charge (startup bench). Controller testbench cases for a
       request before cal_done, during a pulse and with amp 0.
   * - 5
     - Reset in phase A left about 49 nC on the 1 uF with the electrode
       floating.
     - medium
     - The off state, which is also the reset state once vddd is valid, keeps
       N1 and N2 on with the sink disabled.
     - Controller testbench case for reset in phase A (off within one
       cycle). Row powerup_charge (startup bench). See also case 11.
   * - 6
     - unit_matching over absolute unit currents also carried the bias
       chain's random draws (1.13 % from a one-unit reference diode alone).
     - medium
     - The figure is the LSB unit's current referred to the mean unit of the
       same sample.
     - Row unit_matching (dnl bench, 30 samples).
   * - 7
     - Trim units of 3 % sigma put the 0.5-step limit of the 15 to 16
       transition at 3 sigma, an 8 % chance that one of 30 samples fails.
     - medium
     - Trim units are sized for 2 % sigma or better (12 um2 each, about
       1.3 % by the kit's coefficients).
     - Row trim_steps (trim bench, 30 samples).
   * - 8
     - The 3-sigma calibrated-error budget was added up wrong and left out
       the trim step error.
     - medium
     - Root-sum-square budget with the trim step term. DAC units are sized
       for 0.6 % sigma or better.
     - Monte Carlo calibration run of the real-number model, pending with
       the model.
   * - 9
     - A startup deck at the 1 ns default step would take about 25 minutes of
       CI for its 12 runs.
     - medium
     - The transient sets its print and maximum steps, lasts 190 us and
       reports its CPU time.
     - cpu_s in every startup run. CI wall time in the README. The runs
       took 755 to 1157 s of CPU each in CI, over the plan's 5 minutes,
       because the deck needs reltol 1e-4 through the supply ramp.
   * - 10
     - The bridge rules forbade both a high-side overlap and a gap, and the
       hand-over from A to B needs one of them.
     - low
     - Each phase begins with a low-side make-before-break change and ends
       with a high-side hand-over of at most 10 ns overlap, through park2.
     - Row net_charge. Controller testbench check of the state order. The
       bridge unit bench hbridge_timing measures 2.3 to 4.3 ns of overlap
       over the corners (run by hand, not in CI).
   * - 11
     - In the off state the sink was disabled and nothing pulled the sink
       node down, so N1 and N2 were cut off and the electrode floated instead
       of being shorted. Residual charge could build up pulse after pulse.
     - high
     - A discharge device from the sink node to vss is on only in the off
       state (controller output dis), with a hardware interlock against the
       high-side switches.
     - Own row off_short (offstate bench, four corners: discharge current
       of 0.2 V left on the electrode with its common mode held near vdd).
       Planted fault discharge_gate_parity. Controller testbench check that
       dis is on only in off.
   * - 12
     - Binding figures 1 and 3 ask for extracted transistors, but no
       configuration of kind analog was planned for the drawn core.
     - medium
     - The drawn core and OTA get configurations of kind analog, and the
       startup and compliance benches run on their extracted netlists.
     - Pending with the layout.
   * - 13
     - A request with width 0 was accepted, which a down-counter could turn
       into 256 cycles per phase (about 258 nC).
     - medium
     - Requests with width 0 are ignored, as those with amp 0.
     - Controller testbench case for width 0 (bridge stays in off).
