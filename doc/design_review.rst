===========================
lewstim design review table
===========================

1. Scope
========

The plan of the channel was reviewed before any circuit existed, by working
concrete cases through it by hand. A second reading of the plan against the
specification added three cases later, and a review of the first landing
added cases 14 to 19. The review of the plan of Part 2 added cases 20 to 25,
the review of the later landings cases 26 to 29, the review of the fourth
landing cases 30 to 41, a reading of the user documents case 42, and a run
of the kit's rule LU.b on each part of the drawn core case 43. Each finding
below was fixed in the plan, the design or the documents, and names the test
or run that covers it. A test that is not built yet is marked pending, and
the same item stands in signoff/pending.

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
       Row ctrl_bench: the controller testbench sweeps the SAR target over
       the whole trim range in quarter steps around the channel model and
       checks the residue against half a step.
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
     - Row fs_calibrated on the extracted core and OTA. The hand
       calculation in layout/lewstim_core.py gives 0.044 Ohm of shared return
       from the one vss pin through three TopMetal1 straps.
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
     - Row ctrl_bench: reset in each controller state, phase A among them
       (off at once). Row powerup_charge (startup bench). See also case 11.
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
     - Monte Carlo calibration run of the real-number model (make
       model-mc, 1000 draws, tt): mean +0.008 %, sigma 0.475 %, mean +-3
       sigma -1.42 to +1.43 %, within the 2 % limit. The histogram is in
       the datasheet.
   * - 9
     - A startup deck at the 1 ns default step would take about 25 minutes of
       CI for its 12 runs.
     - medium
     - The transient sets its print and maximum steps, lasts 190 us and
       reports its CPU time.
     - cpu_s and timepoints in every startup run. CI wall time in the
       README. See case 14.
   * - 10
     - The bridge rules forbade both a high-side overlap and a gap, and the
       hand-over from A to B needs one of them.
     - low
     - Each phase begins with a low-side make-before-break change and ends
       with a high-side hand-over of at most 10 ns overlap, through park2.
     - Row net_charge. Controller testbench check of the state order. Own
       rows bridge_overlap and bridge_make_before_break (hbridge_timing
       bench, four corners). See case 16.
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
     - The drawn core and OTA have their own configuration of kind analog
       (signoff/lewstim_sink.toml), and every bench of the channel runs on
       their extracted netlists.
     - DRC, LVS and sink_stability in signoff/lewstim_sink.toml. Rows
       fs_calibrated and compliance on the extracted core and OTA.
   * - 13
     - A request with width 0 was accepted, which a down-counter could turn
       into 256 cycles per phase (about 258 nC).
     - medium
     - Requests with width 0 are ignored, as those with amp 0.
     - Controller testbench case for width 0 (bridge stays in off).
   * - 14
     - A startup run took 755 to 1164 s of CPU against a 20-minute
       time-out, and CI with two other simulations beside it stopped 8 of
       the 12 runs. The whole record ran at Gear and reltol 1e-4 to pass
       the vddd ramp.
     - high
     - The ramp stop was traced to one long step into the snap of four
       level shifters. The supply ramps are written in 100 ns segments, the
       maximum step is 250 ns elsewhere, xtrtol restores the truncation
       tolerance that XSPICE lowers, KLU solves the matrix, and the record
       is 20 us shorter. Gear at 1e-4 stays (see doc/failures.rst, 2.4 and
       2.9). The drawn cells are simulated with their parallel fingers
       merged. The bench's time-out is 30 minutes.
     - cpu_s and timepoints in every startup run. CI's wall time in the
       README.
   * - 15
     - No CI row showed the calibrated full scale under mismatch, where the
       replica's ratio to full scale alone moves by about 0.3 % sigma.
     - high
     - The calsearch bench runs the controller's search on transistors as a
       static trim search, with 30 mismatch samples.
     - Own rows cal_mismatch (2 %) and cal_mismatch_stretch (1 %, stretch).
   * - 16
     - The high-side overlap, the low-side make-before-break, the level
       shifters' power-up state and the comparator's offset were checked only
       by decks run by hand.
     - medium
     - The three decks are sign-off benches with own rows at every corner,
       and their measurements have tests.
     - Own rows bridge_overlap, bridge_make_before_break, levelup_powerup
       and comparator_offset. The level shifter row failed at slow_cold at
       first (doc/failures.rst, 3.1) and the cell was mended.
   * - 17
     - The channel's stability deck holds the bridge, which the drawn sink's
       configuration of kind analog does not list.
     - medium
     - benches/sink_stability.sp runs the two drawn cells alone, with the
       bridge's on-resistance as resistors.
     - sink_stability in signoff/lewstim_sink.toml, on the extracted cells.
   * - 18
     - The crossings were run for the comparator and level shifters only.
     - medium
     - ``make crossings`` runs every block's shortest bench at three
       crossing corners outside CI.
     - doc/crossings.rst.
   * - 19
     - The SAR cleared a rejected trial bit a cycle before it set the next,
       so the trim DAC visited a far code for a cycle.
     - low
     - The decision and the next trial bit take effect on one clock edge,
       and the hold after a trim change is two cycles (three before).
     - Row cal_cycles (35 cycles, 45 before). Controller testbench check that
       every trim change stays on the search path.
   * - 20
     - In HV mode at fast, the off low-side cascode and the pump's
       cross-coupled NMOS see up to 6.4 V from drain and gate to a body at
       the substrate.
     - high
     - Every NMOS that can rise above vdd sits in an isolated p-well (the
       kit's isolbox) with its body at its source, and the stress rule
       covers junctions and well isolation.
     - Own row hv_stress (hvstress bench, four corners): benches/stress.py
       scans all four terminals of every sg13_hv device and both junctions
       of every isolbox (tests with known worst devices). Missed at tt
       (1.0018) and fast (1.097), pending.
   * - 21
     - Part 1's interlock reads each P gate between vss and vdd, which in HV
       mode puts 6.4 V across the sense inverter and says "off" while the
       switch still conducts.
     - high
     - Each Ps gate is sensed by an inverter between vsw and vhv, brought
       down through a cascoded shifter.
     - Pending. Built in the stacked bridge (spice/hv); overlap 5.5 to
       9.4 ns and make-before-break 3.0 to 6.6 ns in HV mode at four
       corners in its own timing deck, outside CI.
   * - 22
     - At slow and 3.0 V the vsw follower's Vgs rises under the pump's
       load and vhv falls 0.16 V short of the 4.45 V needed at 3.5 kOhm.
     - high
     - A budget line for vsw under load, the pump's drop cut to 0.30 V,
       the budget closed at slow and slow_cold.
     - Pending. pump_unit with the MIM pump at 10 MHz gives 4.79 V (slow)
       and 4.73 V (slow_cold) at the bottom of the ripple under 1.03 mA,
       and hand runs of hv give vsw 2.09 to 2.22 V under load and
       hv_compliance 0.036 to 0.045 % at four corners (rows hv_compliance
       and hv_startup, met). Own row vsw_under_load: 0.105 to 0.128 V of
       drop against 0.25 V, met.
   * - 23
     - A waveform with equal digital charge in both phases but unequal use
       of each DAC bank leaves 0.55 nC at one sigma of unit mismatch.
     - high
     - The charge guard keeps one signed count per amp bit.
     - Pending, with the waveform player.
   * - 24
     - The CPU of CI does not close on a 2-core machine once Part 2 adds
       benches.
     - medium
     - CPU counted in Newton iterations a run and in CI's totals (cases 34
       and 38).
     - .ci/run prints wall time and CPU, and every bench prints its Newton
       iterations (newton_iterations, or traniter for startup). dnl and
       trim sweep without gmin stepping (doc/failures.rst, 2.10).
   * - 25
     - With the pump stopped between HV pulses nothing held vhv, and the
       high-side shifters could lose their state.
     - medium
     - Normal mode between pulses; entry and exit around every HV pulse.
     - The controller testbench checks the entry order, the one-cycle
       warm-up, the exit order (drain, then release), requests during
       entry, warm-up, drain and release, and reset in every HV state. The
       hvstress bench runs entry, pulse, exit and a reset at four corners
       (rows hv_stress and hv_net_charge).
   * - 26
     - One phase hand-over in a startup run landed 29 ns after its clock
       edge, 14 pC of net charge that the circuit cannot make.
     - low
     - The analog clock's edges keep the solver on every rising edge, and
       the startup measurement prints both phase lengths and fails when they
       differ by more than 2 ns.
     - Figures phase_a_ns and phase_b_ns of startup, with tests. A clock
       that lost its breakpoints reproduced the fault (doc/failures.rst,
       2.11) and the measurement rejected the run.
   * - 27
     - The offstate bench's operating point converges only through
       ngspice's fallback stepping.
     - low
     - Every node of the revised bridge and of the disabled OTA gets a DC
       path in each static state.
     - Pending. With the stacked bridge in the fixture offstate converged
       without the fallback at four corners (doc/failures.rst, 6.4), but
       the channel keeps Part 1's bridge; the OTA's pull-downs and pull-ups
       need a layout change.
   * - 28
     - At fast the bridge bootstraps N1's gate to 4.37 V and drives the
       skewed inverters' slow nodes from -0.65 V to +4.0 V.
     - medium
     - The stacked bridge meets the stress rule in normal mode too.
     - Pending. The stacked bridge reaches 3.82 V at fast (Ns2 drain to
       body) with rail overshoots of up to 0.2 V at many edges
       (doc/failures.rst, 6.7).
   * - 29
     - The comparator's preamplifier outputs are kicked 1.1 V above vdd at
       the latch's strobes, and the bridge's N1 gate reaches 4.62 V after
       reset.
     - medium
     - Kickback kept within the rails; the bridge as in case 28. Planned
       with the comparator's layout.
     - Pending, with the comparator's layout.
   * - 30
     - The first-cut pump took 492 time points a pump period, so hv and
       hvstress would take about 20 minutes of CPU a corner.
     - high
     - Fewer stages switching at instants of their own, at most 3,000
       points a microsecond of pumping, each HV bench pumping at most 3 us.
     - Pending. points_per_us in pump_unit and hv. After three attempts at
       20 MHz (6,100 to 9,400 points a microsecond) the pump runs at 10 MHz:
       2,101 to 2,862 in pump_unit at trtol 20 with a 2 ns step, but 3,420
       to 4,592 in hv at the default trtol, which hv needs to run at every
       corner (doc/failures.rst, 6.9).
   * - 31
     - The flying capacitors were PMOS capacitors holding vdd across their
       oxide (3.81 V at tt).
     - high
     - cap_cmim flying capacitors.
     - The pump's flying capacitors are MIM (spice/hv/lewstim_pump.spice).
       pump_unit's stress scan covers them.
   * - 32
     - The HV sequence kept the pump on for 16 + 2 w cycles though it
       settles in 0.13 us.
     - high
     - A warm-up of at least twice the slowest pump_settle_us, in whole
       cycles; hvpulse with 1-cycle phases.
     - WARMUP_CYCLES is 1; pump_unit settles in 0.21 to 0.30 us and hv in
       0.17 to 0.25 us at four corners. The controller testbench checks the
       warm-up length. Own row pump_warmup (hv bench, four corners), met.
   * - 33
     - A bias tap for the oscillator in the drawn core stopped the startup
       bench.
     - medium
     - The oscillator takes its bias from its own resistor into a diode.
     - The oscillator's own rhigh resistor sets 8.4 to 11.0 MHz over the
       four corners (osc_unit), f C of 2.19 mS at slow with wcs capacitance.
   * - 34
     - A rule of 300 s of CPU a run cannot hold for startup.
     - medium
     - Allotments of Newton iterations a run, CI within 220 CPU-minutes
       and 40 minutes on 8 cores.
     - traniter in every startup run (within 60,000); CI's wall and CPU
       times printed by .ci/run and recorded in the README.
   * - 35
     - Stopping the pump at the end of phase B left the last park1 drawing
       1 mA from vhv with about 200 pF on it.
     - high
     - The pump runs from the warm-up to the edge that turns the bridge off.
     - The controller testbench checks pump_en high in every bridge state
       of an HV pulse and its fall on the exact edge that turns the bridge
       off. Rows hv_stress and hv_net_charge on hvstress.
   * - 36
     - A normal pulse just after an HV exit ran with vsw near 2 V, charge
       errors of nanocoulombs.
     - high
     - vsw is pulled to 0 actively once vhv has drained, from the pump's
       own state; the exit waits for vsw below 0.2 V.
     - The pump releases vsw from a bleeder tap and hv_en through a NOR:
       vhv within 0.2 V of vdd 29 to 45 ns after byp rises, vsw below 0.2 V
       0.22 to 0.37 us after hv_en falls (pump_unit, four corners). The
       controller's drain and release last one cycle each. hvstress runs a
       normal pulse right after an HV pulse: own row hv_net_charge, 5.6 to
       137.6 pC over four corners, met.
   * - 37
     - In park2 after a long phase A into a small electrode capacitance, the
       floating electrode rises above vhv and overstresses Pc1.
     - medium
     - The datasheet bounds the charge of a phase over the electrode's
       capacitance, and hvstress runs at the bound.
     - Pending. The bound is 3.6 V - (vhv - vsw) above vhv, the pump's own
       drop at fast (doc/failures.rst, 6.7).
   * - 38
     - The CPU does not close as allotted once the channel grows.
     - medium
     - Costs counted at 11.5 ms an iteration, allotments revised, the
       startup record named as the first cut.
     - Every bench prints its Newton iterations. The startup bench keeps
       xtrtol 7, since xtrtol 20 stopped runs with the HV blocks in the
       channel (doc/failures.rst, 6.5).
   * - 39
     - At fast the stacked bridge reaches 3.82 V and lewstim_levelup 3.88 V
       (xmpa's drain kicked to -0.28 V).
     - medium
     - The stress row covers the level shifters as well as the bridge.
     - lewstim_levelup holds x low while xb is high: 3.69 V worst
       (doc/failures.rst, 1.9). The bridge is pending (case 28).
   * - 40
     - mem_pattern's allotment held about five accesses of the array.
     - medium
     - 5,000 iterations a corner; words chosen from one measured access.
     - Pending, with the memory.
   * - 41
     - The pump's supply spikes and vhv ripple appear in no figure.
     - low
     - hv prints the delivered current's ripple and the peak current from
       vdd.
     - hv prints iload_ripple_pp_ua and supply_peak_ma (tests): 87 to
       161 uA and 34 to 53 mA over the four corners; the datasheet gives
       both.
   * - 42
     - The datasheet drew iref only during calibration, but the pin is held
       at vss afterwards; no user document named the bridge's stress.
     - low
     - The datasheet's sections 3, 4.2 and 4.4, and the README, say both.
     - Documents only; the bridge is pending (case 28).
   * - 43
     - The top of XMrc's active in the core's bias row was 20.63 um from the
       nearest substrate tie, over LU.b's 20 um; CI's DRC passed it, since
       the kit's deck judges each N+ active polygon as a whole.
     - medium
     - A second substrate tie over the bias row's gate channel, which has
       the PMOS row's NWell above it.
     - DRC and LVS of signoff/lewstim_sink.toml; each part within 18 um of
       a tie, measured once outside CI (datasheet, sections 9 and 13).
