================================
lewstim crossing corners
================================

1. Corners
==========

The four corners of CI pair slow transistors with low supply, worst-case
passives and both temperature ends, and fast transistors with high supply,
best-case passives and 0 C. The crossings combine them the other way, within
the specification's ranges of 3.0 to 3.6 V and 0 to 85 C. Each block's
shortest benches run there once, outside CI, with ``make crossings``. The
corners are kept in crossings/lewstim_crossings.toml, which includes
signoff/lewstim.toml and adds only the three corners below, so that the
runs of CI over signoff/ never see them.

The crossing corners are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 16 12 8 8 10 20

   * - Crossing
     - Transistors
     - vdd
     - vddd
     - Temperature
     - Resistors and capacitors
   * - ff_hot_low
     - ff
     - 3.0 V
     - 1.08 V
     - 85 C
     - typical
   * - ss_hot_bcs
     - ss
     - 3.0 V
     - 1.08 V
     - 85 C
     - bcs
   * - ff_cold_wcs
     - ff
     - 3.6 V
     - 1.32 V
     - 0 C
     - wcs

2. Benches
==========

Each block is run on the benches listed in the table below. Every run is on
the schematic netlists, without mismatch samples, and the trim bench runs at
ibias_scale 1.0 only. The compliance row fixes vdd at 3.0 V, so its run at
ff_cold_wcs is at 3.0 V.

.. list-table::
   :header-rows: 1
   :widths: 24 40

   * - Block
     - Benches
   * - Sink (lewstim_core, lewstim_ota)
     - trim, compliance, stability
   * - Bridge (lewstim_hbridge)
     - hbridge_timing, offstate
   * - Level shifters (lewstim_levelup)
     - levelup_power
   * - Comparator (lewstim_comparator)
     - comparator_decide

3. Results
==========

The figures of every run are given in the table below, each from one run of
its bench at the named crossing on the schematic netlists. Every row was met.
``make crossings`` writes the same table, with unrounded figures, to
build/crossings/table.md.

.. list-table::
   :header-rows: 1
   :widths: 18 14 26 12 16 10

   * - Bench
     - Crossing
     - Row
     - Figure
     - Limit
     - Status
   * - trim
     - ff_hot_low
     - fs_untrimmed
     - +1.05 %
     - -20 to +20 %
     - met, schematic
   * - trim
     - ss_hot_bcs
     - fs_untrimmed
     - +0.95 %
     - -20 to +20 %
     - met, schematic
   * - trim
     - ff_cold_wcs
     - fs_untrimmed
     - +1.20 %
     - -20 to +20 %
     - met, schematic
   * - trim
     - ff_hot_low
     - trim_span_down
     - 24.18 %
     - at least 20 %
     - met, schematic
   * - trim
     - ss_hot_bcs
     - trim_span_down
     - 24.19 %
     - at least 20 %
     - met, schematic
   * - trim
     - ff_cold_wcs
     - trim_span_down
     - 24.18 %
     - at least 20 %
     - met, schematic
   * - trim
     - ff_hot_low
     - trim_span_up
     - 22.65 %
     - at least 20 %
     - met, schematic
   * - trim
     - ss_hot_bcs
     - trim_span_up
     - 22.65 %
     - at least 20 %
     - met, schematic
   * - trim
     - ff_cold_wcs
     - trim_span_up
     - 22.65 %
     - at least 20 %
     - met, schematic
   * - compliance
     - ff_hot_low
     - compliance
     - 0.0001 %
     - at most 1 %
     - met, schematic
   * - compliance
     - ss_hot_bcs
     - compliance
     - 0.00003 %
     - at most 1 %
     - met, schematic
   * - compliance
     - ff_cold_wcs
     - compliance
     - 0.00009 %
     - at most 1 %
     - met, schematic
   * - stability
     - ff_hot_low
     - sink_stability
     - 87.1 deg
     - at least 50 deg
     - met, schematic
   * - stability
     - ss_hot_bcs
     - sink_stability
     - 86.9 deg
     - at least 50 deg
     - met, schematic
   * - stability
     - ff_cold_wcs
     - sink_stability
     - 87.2 deg
     - at least 50 deg
     - met, schematic
   * - hbridge_timing
     - ff_hot_low
     - bridge_overlap
     - 6.65 ns
     - 0 to 10 ns
     - met, schematic
   * - hbridge_timing
     - ss_hot_bcs
     - bridge_overlap
     - 7.58 ns
     - 0 to 10 ns
     - met, schematic
   * - hbridge_timing
     - ff_cold_wcs
     - bridge_overlap
     - 4.13 ns
     - 0 to 10 ns
     - met, schematic
   * - hbridge_timing
     - ff_hot_low
     - bridge_make_before_break
     - 5.71 ns
     - at least 0.5 ns
     - met, schematic
   * - hbridge_timing
     - ss_hot_bcs
     - bridge_make_before_break
     - 6.56 ns
     - at least 0.5 ns
     - met, schematic
   * - hbridge_timing
     - ff_cold_wcs
     - bridge_make_before_break
     - 3.40 ns
     - at least 0.5 ns
     - met, schematic
   * - offstate
     - ff_hot_low
     - off_short
     - 96.0 %
     - at least 90 %
     - met, schematic
   * - offstate
     - ss_hot_bcs
     - off_short
     - 95.5 %
     - at least 90 %
     - met, schematic
   * - offstate
     - ff_cold_wcs
     - off_short
     - 97.2 %
     - at least 90 %
     - met, schematic
   * - levelup_power
     - ff_hot_low
     - levelup_powerup
     - 0.079 V
     - at most 0.3 V
     - met, schematic
   * - levelup_power
     - ss_hot_bcs
     - levelup_powerup
     - 0.121 V
     - at most 0.3 V
     - met, schematic
   * - levelup_power
     - ff_cold_wcs
     - levelup_powerup
     - 0.094 V
     - at most 0.3 V
     - met, schematic
   * - comparator_decide
     - ff_hot_low
     - comparator_offset
     - +0.21 nA
     - -63 to +63 nA
     - met, schematic
   * - comparator_decide
     - ss_hot_bcs
     - comparator_offset
     - -0.68 nA
     - -63 to +63 nA
     - met, schematic
   * - comparator_decide
     - ff_cold_wcs
     - comparator_offset
     - -1.03 nA
     - -63 to +63 nA
     - met, schematic

4. Notes
========

No block stopped working or missed a row at the crossings. The first run
of levelup_power gave 0.275 V against 0.3 V at ss_hot_bcs, with the output
into the light load (a bridge command input), vdd ramping in 1 us and vddd
absent, and the same bench missed the row at the CI corner slow_cold
(0.31 V). A PMOS capacitor from vdd to the latch node was then added to
lewstim_levelup, and every crossing was run again with it. The table gives
that second run. The level shifter now reaches 0.121 V at ss_hot_bcs.

The first comparator_decide run at ff_cold_wcs stopped with "timestep too
small" at the comparator input during one strobe, so it gave no figure. The
deck's tolerances were tightened and the run was repeated, with the result
above. The other crossing runs of that bench were repeated with the same deck.

The crossings leave out the mismatch rows (dnl, trim_steps, cal_mismatch)
and the startup bench, which is the long run of the channel and not the
shortest bench of any block.
