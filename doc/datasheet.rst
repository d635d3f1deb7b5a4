=================================================
lewstim self-calibrating biphasic current channel
=================================================

1. Description
==============

lewstim is one output channel of an implantable neuromuscular stimulator on
IHP SG13G2, built from sg13_hv devices on a 3.0 to 3.6 V supply and specified
from 0 to 85 C. It delivers up to 1.008 mA in 63 steps of 16 uA through an
H-bridge, so one regulated-cascode current sink carries both phases of a
biphasic pulse. A 5-bit gain trim in the bias mirror is set after every reset
by a successive-approximation controller, which compares a 1/16 replica of
full scale with a 63 uA precision reference. The calibrated full-scale current
is within 2 % of 1.008 mA at every corner.

The channel contains the following blocks:

* a cascoded NMOS input mirror fed by an untrimmed 10 uA bias current, with a
  5-bit trim DAC and a half-step unit in its reference leg (50 + trim units);
* a 6-bit binary-weighted NMOS DAC of 63 unit cells of 16 uA, and a replica of
  four units at 63/64 of the unit width;
* a regulated-cascode output device whose gain-boost amplifier is a
  PMOS-input folded-cascode OTA compensated with a MIM capacitor;
* an H-bridge of two PMOS high-side and two NMOS low-side switches with
  interlocked gate drivers and a discharge device;
* an integrating current comparator (reset switch to vcm, preamplifier,
  StrongARM latch and SR latch);
* the controller lewstim_ctrl on sg13g2_stdcell at 1.2 V, with level shifters
  to and from the 3.3 V domain.

2. Block diagram
================

The signal path is shown below.

::

   ibias --> [input mirror -> trim DAC + half unit -> PMOS return -> reference diode] --vg--+
                                                                                           |
          +------------------------------ vg (DAC gate line) ------------------------------+
          |                                  |
   [replica, 4 units at 63/64] --+     [DAC, 63 units, binary 1..32] --x--+
                                 |                                        |
   iref (63 uA) --> comparison node                 [OTA: inn = x, inp = vxref] --> cg
                         |                                                |
   [integrating comparator]                                          [cascode] --> sink
                         |                                                |
   clk, rst_n, pulse --> [lewstim_ctrl, 1.2 V] -- level shifters --> trim, code, bridge
                                                                          |
              vdd -- P1 -- e1 ==== electrode ==== e2 -- P2 -- vdd         |
                           e1 -- N1 --+-- N2 -- e2                        |
                                      +------------- sink ----------------+-- D -- vss

3. Pins
=======

The channel's pins are listed in the table below. Digital pins are at the
vddd level (1.08 to 1.32 V) and belong to the controller. The controller's
own outputs to the analog blocks (trim, half, code, cal_active, cmp_rst,
cmp_clk, sink_en, p1, p2, n1, n2, dis) and the comparator's decision cmp stay
inside the channel.

.. list-table::
   :header-rows: 1
   :widths: 14 10 16 60

   * - Pin
     - Type
     - Level
     - Function
   * - vdd
     - supply
     - 3.0 to 3.6 V
     - analog supply of the sink, bridge, comparator and level shifters
   * - vddd
     - supply
     - 1.08 to 1.32 V
     - controller supply and input side of the level shifters
   * - vss
     - ground
     - 0 V
     - common ground and substrate
   * - ibias
     - current input
     - 10 uA into the pin
     - untrimmed bias current, +-10 % (ibias_scale 0.9 to 1.1)
   * - iref
     - current input
     - 63 uA into the pin
     - precision calibration reference, needed from the release of rst_n
       until cal_done; afterwards the channel holds the pin at vss, so a
       reference left on adds its own current to the supply current
   * - e1, e2
     - analog output
     - 0 to vdd
     - electrode terminals of the H-bridge
   * - clk
     - digital input
     - vddd
     - 1 MHz clock
   * - rst_n
     - digital input
     - vddd
     - asynchronous reset, active low, released in step with clk; a release
       starts a calibration
   * - pulse
     - digital input
     - vddd
     - pulse request on its rising edge, synchronised with two flip-flops
   * - amp[5:0]
     - digital input
     - vddd
     - pulse amplitude in steps of 16 uA, latched at the request
   * - width[7:0]
     - digital input
     - vddd
     - phase width in clock cycles, latched at the request
   * - cal_done
     - digital output
     - vddd
     - calibration finished, pulses accepted
   * - hv
     - digital input
     - vddd
     - high-compliance mode for the next pulse, read only in the off state
       (section 12; the pump is not in the channel yet)
   * - busy
     - digital output
     - vddd
     - a pulse is running, with its high-compliance entry and exit

4. Operation
============

4.1 Power-up
------------

rst_n must be held low until both supplies are valid. While vddd is absent
every level shifter output stays low, so the sink is disabled (OTA output
clamped, DAC switches open) and all four bridge switches are off. Once vddd
is valid the controller's reset state is off, in which the sink stays
disabled and N1, N2 and the discharge device short the electrode, so any
residual charge decays passively.

4.2 Calibration
---------------

Calibration starts at the release of rst_n and needs no request. The
controller forces code 63 and the bridge state park1, so the DAC array
carries full-scale current and its source-rail drop is trimmed out with the
rest of the chain. After 12 cycles of settling it runs five SAR steps from
the reset trim code 16, MSB first. Each step sets the trial bit, holds the
comparison node at vcm for 2 cycles while the gate line settles, integrates
iref less the replica current for one cycle and strobes the latch. The trial
bit is kept only if the replica current is below iref, and a rejected bit is
cleared on the clock edge that sets the next trial bit, so the trim DAC only
visits codes on the search path. At cal_done the half-step unit is switched
on for good, which centres the result within half a step, and the replica
and comparator are switched off, the comparator's pull-down holding iref at
vss. cal_done is the pin that tells the system to switch the reference off.
Calibration takes 35 cycles from reset release to cal_done.

4.3 Pulse sequence
------------------

A pulse is requested by a rising edge on pulse. Requests are ignored before
cal_done, during a pulse, and when amp or width is 0. amp and width are
latched when the request is accepted. The bridge then runs through the
sequence in the table below, so both phases last exactly width cycles by
construction.

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - State
     - Cycles
     - Electrode
   * - off
     - until a request
     - shorted through N1, N2 and the discharge device
   * - park1
     - 5
     - sink enabled through P1 and N1, no electrode current
   * - A
     - width
     - current from e1 to e2
   * - park2
     - 1
     - sink through P2 and N2, no electrode current
   * - B
     - width
     - current from e2 to e1
   * - park1
     - 2
     - no electrode current
   * - off
     -
     - shorted

4.4 Bridge states
-----------------

The switches that are on in each bridge state are given in the table below.
Each phase begins with a make-before-break change on the low side and ends
with a high-side hand-over whose overlap is at most 10 ns, so the sink always
has a path while it is enabled and the electrode is never shorted during a
pulse. The discharge device is on only in off, and an interlock in the
drivers keeps it off while either P switch is on.

.. list-table::
   :header-rows: 1
   :widths: 20 30 20 30

   * - State
     - On
     - Sink
     - Electrode
   * - off
     - N1, N2, D
     - disabled
     - shorted
   * - park1
     - P1, N1
     - enabled
     - e2 floats, no current
   * - A
     - P1, N2
     - enabled
     - current from e1 to e2
   * - park2
     - P2, N2
     - enabled
     - e1 floats, no current
   * - B
     - P2, N1
     - enabled
     - current from e2 to e1

In normal mode the bridge is not within the stress rule (at most 3.6 V
across a gate oxide, a channel or a junction) at tt and fast: for a few ns
at each change from off to park1, at the start of calibration and of every
pulse, P2's drain to source reaches 3.76 V at tt (3.3 V) and 4.12 V at fast
(3.6 V, ibias_scale 1.1), while every corner at 3.0 V stays within 3.42 V
(benches/stress.py over runs of the startup deck at the four corners,
outside CI, the bridge from its schematic).

4.5 Reset
---------

rst_n is asynchronous on assertion: every controller output returns to its
reset value at once, in any state, and the bridge goes to off. Release is
aligned to clk by a two-stage synchroniser and starts a new calibration.
Reset asserted during a pulse therefore ends it within one cycle, with the
electrode shorted.

5. Electrical characteristics
=============================

Every figure in this section comes from one run of `.ci/run` on a clean
clone of commit 2938124, which ran `signoff run signoff/lewstim.toml`
(verdict SIGNOFF OPEN, with every row of this section met). The corners are
tt (3.3 V, 27 C), slow (ss, 3.0 V, 85 C, wcs passives), slow_cold (ss, 3.0
V, 0 C, wcs) and fast (ff, 3.6 V, 0 C, bcs), with vddd at 1.2, 1.08, 1.08
and 1.32 V. Min and max are taken over every run that the conditions name,
and typ is the tt run at ibias_scale 1.0 (for mismatch rows, the mean of the
30 samples). Unless a row says otherwise, the netlist is X: lewstim_core and
lewstim_ota from their extracted layouts (Magic's capacitance-only netlist
with parallel fingers merged), and the bridge, comparator and level shifters
from their schematics with estimated wire loads. signoff labels such rows
"met on the schematic", because the blocks that are not drawn yet are
schematics.

The specification's rows are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 26 24 8 8 8 10 16

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Limit
     - Bench, netlist
   * - Full-scale current after calibration, error against 1.008 mA, worse
       phase
     - 4 corners, ibias_scale 0.9, 1.0, 1.1
     - -0.24 %
     - +0.30 %
     - +0.43 %
     - +-2 % (stretch +-1 %)
     - startup, X
   * - Full-scale error before trim, trim code 16
     - 4 corners, ibias_scale 0.9, 1.0, 1.1
     - -9.15 %
     - +1.07 %
     - +11.30 %
     - +-20 %
     - trim, X
   * - Trim range below the reset code
     - 4 corners, 3 bias points
     - 24.18 %
     - 24.19 %
     - 24.19 %
     - at least 20 %
     - trim, X
   * - Trim range above the reset code
     - 4 corners, 3 bias points
     - 22.65 %
     - 22.66 %
     - 22.66 %
     - at least 20 %
     - trim, X
   * - Largest trim step deviation from the mean step
     - tt, 30 mismatch samples
     - 0.022 step
     - 0.089 step
     - 0.169 step
     - 0.5 step
     - trim, X
   * - DNL
     - tt, 30 mismatch samples
     - 0.011 LSB
     - 0.042 LSB
     - 0.090 LSB
     - 0.5 LSB (stretch 0.25 LSB)
     - dnl, X
   * - DAC unit current, sigma over mean
     - tt, 30 mismatch samples
     -
     - 0.45 %
     -
     - 1 %
     - dnl, X
   * - Full-scale current into 2 kOhm against 100 Ohm, worse phase
     - 4 corners, vdd 3.0 V
     - 0.00003 %
     - 0.00003 %
     - 0.00009 %
     - 1 %
     - compliance, X
   * - Net charge, 50 us per phase full-scale pulse into 1 kOhm and 1 uF
     - 4 corners, 3 bias points
     - 0.99 pC
     - 1.14 pC
     - 1.15 pC
     - 250 pC
     - startup, X
   * - Calibration time, reset release to cal_done
     - 4 corners, 3 bias points, 1 MHz
     - 35 cycles
     - 35 cycles
     - 35 cycles
     - 60 cycles
     - startup, X with the controller in d_cosim
   * - Quiescent current, idle after calibration (vdd, vddd, ibias, iref)
     - tt (row); 4 corners, 3 bias points printed; the reference switched
       off at cal_done
     - 60.86 uA
     - 62.12 uA
     - 63.15 uA
     - 200 uA at tt
     - startup, X
   * - Electrode charge from the supply ramp to the first pulse
     - 4 corners, 3 bias points
     - 2.90 pC
     - 3.18 pC
     - 3.78 pC
     - 250 pC
     - startup, X
   * - Phase margin of the regulated cascode, codes 1 and 63, 100 Ohm and
       2 kOhm
     - 4 corners
     - 84.38 deg
     - 85.02 deg
     - 85.60 deg
     - at least 50 deg
     - stability, X
   * - Model full-scale current against the transistors
     - 4 corners, ibias_scale 0.9 and 1.1
     - 0.018 %
     - 0.020 %
     - 0.023 %
     - 1 %
     - model, M against X

The project's own rows, which hold rules of the design, are given in the
table below.

.. list-table::
   :header-rows: 1
   :widths: 26 24 8 8 8 10 16

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Limit
     - Bench, netlist
   * - Off state, discharge current against a perfect short, 0.2 V on the
       electrode, worse polarity
     - 4 corners
     - 95.46 %
     - 96.63 %
     - 97.21 %
     - at least 90 %
     - offstate, X
   * - Calibrated full scale under mismatch, static SAR search on
       transistors
     - tt, 30 mismatch samples
     - -0.76 %
     - -0.04 %
     - +0.79 %
     - +-2 % (stretch +-1 %)
     - calsearch, X
   * - High-side overlap of P1 and P2 at 5 kOhm, worse direction
     - 4 corners
     - 4.26 ns
     - 5.61 ns
     - 8.27 ns
     - 0 to 10 ns
     - hbridge_timing, schematic
   * - Low-side make-before-break at 500 Ohm, worse direction
     - 4 corners
     - 3.53 ns
     - 4.77 ns
     - 7.23 ns
     - at least 0.5 ns
     - hbridge_timing, schematic
   * - Level shifter output with its input low while the supplies come up
     - 4 corners, four supply orders, two loads
     - 0.098 V
     - 0.107 V
     - 0.115 V
     - 0.3 V
     - levelup_power, schematic
   * - Comparator decision offset, worse prior decision
     - 4 corners
     - -0.92 nA
     - -0.68 nA
     - +0.57 nA
     - +-63 nA
     - comparator_decide, schematic
   * - Trim step deviation from the model's trim weights
     - 4 corners
     - 0.013 step
     - 0.013 step
     - 0.014 step
     - 0.5 step
     - model, X

6. Calibration
==============

The untrimmed full scale follows the bias current and the process, from
-9.15 % to +11.30 % over the corners and ibias_scale 0.9 to 1.1 (trim
bench). The trim spans -24.2 % to +22.7 % of the reset value in 31 steps of
about 1.5 %, so every untrimmed error of the specification's range lies
inside it. The figure below shows the trim transfer at tt at the three bias
points, with the code that calibration picks near 1.008 mA (23, 15 and 9).

.. figure:: trim_transfer.png
   :width: 90 %

   Trim transfer, code 63, phase A into 1 kOhm (trim bench, tt, ibias_scale
   0.9, 1.0 and 1.1, X).

After calibration the full scale is within -0.24 % to +0.43 % of 1.008 mA
without mismatch (startup bench, 12 runs). Under mismatch the static search
on transistors gives -0.76 % to +0.79 % over 30 samples at tt (calsearch
bench). The model's Monte Carlo run calibrates 1000 draws with the
controller RTL (`make model-mc`, seed 20241, model at the tt parameters),
drawing the trim units (1.60 % sigma), DAC units (0.45 %), replica ratio
(0.19 %) and bias chain gain (0.66 %) from the 30-sample transistor rows and
the comparator offset (4 nA sigma) from a hand estimate. Its results are
given in the table below, beside the 30 transistor samples.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Calibrated error
     - Model, 1000 draws
     - Transistors, 30 samples
   * - mean
     - +0.008 %
     - -0.038 %
   * - sigma
     - 0.475 %
     - 0.426 %
   * - worst
     - -1.349 %
     - +0.791 %
   * - mean - 3 sigma to mean + 3 sigma
     - -1.42 % to +1.43 %
     -
   * - draws beyond 1 %, beyond 2 %
     - 14, 0
     - 0, 0

The 3-sigma spread of 1.43 % stays within the specification's 2 %, and the
stretch limit of 1 % is exceeded by 1.4 % of the draws.

.. figure:: cal_histogram.png
   :width: 90 %

   Calibrated full-scale error over 1000 mismatch draws (make model-mc, tt,
   model).

7. Linearity and compliance
===========================

DNL and endpoint INL against code over the 30 mismatch samples are shown
below. The worst DNL is 0.090 LSB, at the binary transitions at codes 16,
32 and 48, and the worst INL 0.046 LSB.

.. figure:: dnl_inl.png
   :width: 90 %

   DNL and INL against code, 30 mismatch samples (dnl bench, tt, X; the
   samples of make model-mc, which are those of the CI row).

The current against load resistance at 3.0 V is shown below. The full
scale into 100 Ohm is 1.0025 mA at tt and 1.0022 mA at slow, and the current
falls 1 % at 2.65 kOhm at tt and 2.58 kOhm at slow, so the specification's
2 kOhm leaves about 0.6 kOhm of margin, or 0.6 V of headroom at full scale.
Phases A and B coincide, since the bridge's schematic is symmetric.

.. figure:: load_current.png
   :width: 90 %

   Full-scale current against load resistance at 3.0 V, trim 15 (load_sweep
   bench of plots/lewstim_plots.toml, tt and slow, X).

8. Start-up and pulse
=====================

The start-up waveform at tt is shown below: supply ramp, reset release,
calibration (trim 16, 8, 12, 14, 15 in 35 cycles), one 50 us per phase
full-scale pulse into 1 kOhm and 1 uF, and idle. The full-scale error is
+0.30 % in both phases, the net charge 1.14 pC and the idle current
62.1 uA, with the reference switched off at cal_done. The narrow spikes at
14.5 us and 52.5 us, about 1 ns wide and about 1.5 pC each, come where the
bridge leaves off for park1 at the start of calibration and of the pulse:
e1 rises to vdd and the load charges the floating e2 node.

.. figure:: startup.png
   :width: 90 %

   Start-up, calibration and one biphasic pulse (startup_trace bench of
   plots/lewstim_plots.toml, which runs the startup deck and records the
   trim bits, tt, ibias_scale 1.0, X).

The startup bench took 205 to 272 s of CPU per run in the CI run of 2938124
(229 s at tt, ibias_scale 1.0), with 9716 to 10201 time points.

9. Layout
=========

The output sink is drawn: lewstim_core and lewstim_ota, each by one
klayout.db script under layout/ that places the kit's PCells. Both pass the
kit's KLayout DRC with zero errors (density and antenna rules not run) and
match their schematics in LVS (signoff/lewstim_sink.toml). Each NMOS row of
lewstim_core has a substrate tie below it, and the bias row, which has the
PMOS row's NWell above it, has a second tie above its gate channel. Every
part of the N+ active is then within 18 um of a tie, under the 20 um of the
kit's rule LU.b (GDS of make layout, ties grown in 0.5 um steps once outside
CI, section 13); the farthest is the right end of the output cascode. The
DAC, replica and reference-diode units sit in one common-centroid array
inside a ring of dummies, and the trim units in their own array with end
dummies. The unit sources return to vss over three TopMetal1 straps, 0.044
Ohm of shared resistance by hand calculation at typical sheet resistance
(limit 0.25 Ohm), with the reference diode's source taken from the array.
The drawn areas are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 25 20 55

   * - Cell
     - Area
     - Source
   * - lewstim_core
     - 88570 um2
     - layout/lewstim_core.py
   * - lewstim_ota
     - 6549 um2
     - layout/lewstim_ota.py, ABBA input pair
   * - lewstim_ctrl
     - 22709 um2 die, 13064 um2 core
     - stock OpenROAD flow (flow/), 49 % utilisation

The bridge, comparator and level shifters are not drawn yet. They are
simulated from their schematics with estimated wire loads, which is why
signoff labels the channel's rows "met on the schematic" although the sink
in them is extracted.

.. figure:: layout_core.png
   :width: 90 %

   lewstim_core, drawn by layout/lewstim_core.py (make layout; picture by
   make plots).

.. figure:: layout_ota.png
   :width: 90 %

   lewstim_ota, drawn by layout/lewstim_ota.py.

10. Controller
==============

lewstim_ctrl is synthesised and placed and routed on sg13g2_stdcell by the
kit's stock OpenROAD flow (flow/run.sh, 1 MHz, seed 7). It is timed after
routing at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners
one at a time, with the flow's extracted parasitics and a 5 % derate. The
results of the ctrl_flow bench in the CI run of 56fb410, after the
controller gained its high-compliance states, are given in the table below;
the flow itself took 142 s of wall time on 2 cores.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - Value
     - Limit
   * - routing violations after detailed routing
     - 0
     - 0
   * - worst setup slack, slow corner
     - 9.632 ns
     - at least 0
   * - worst setup slack, fast corner
     - 9.851 ns
     - at least 0
   * - worst hold slack, slow corner
     - 0.311 ns
     - at least 0
   * - worst hold slack, fast corner
     - 0.101 ns
     - at least 0
   * - fanout, slew and capacitance violations, both corners
     - 0
     -
   * - controller testbench failures (ctrl_bench, model at tt parameters)
     - 0 in 164 calibrations, 26 pulses (13 in high-compliance mode) and
       19 resets
     - 0
   * - unknown outputs after reset (ctrl_reset)
     - 0
     - 0

The worst setup path at both corners is the 10 ns bound on rst_n into its
synchroniser. The worst path between registers has 496.3 ns of setup slack
at the slow corner, set by the 500 ns input budget given to the core's
inputs. The worst hold path is at the outputs at the fast corner, after the
flow's repair step inserted its buffers. The controller has 466 cells
(72 flip-flops, 21 clock buffers, 8 clock inverters, 77 repair buffers and
288 logic cells) and 2342 fillers, at 48 % utilisation.

The controller's testbench (tb/lewstim_ctrl_tb.sv, ctrl_bench bench) runs in
Icarus around the channel model at its typical parameters. It calibrates
from 143 bias points that sweep the SAR target over the whole trim
range in quarter steps and past both rails, checks every comparator decision
against the replica current, the search path, the hold before each release
and the residue within half a step, runs pulses with amp and width at their
ends, checks that requests before cal_done, during a pulse and with amp or
width 0 are ignored, asserts reset in each controller state, and checks
the bridge order with the discharge device only in off. For the
high-compliance mode it checks the order and length of the bypass, warm-up,
drain and release steps, every mode change with the bridge off, pump_en high
in every bridge state of an HV pulse and falling on the edge that turns the
bridge off, requests timed into each HV step (ignored), a normal pulse right
after the release, and reset in every HV state. The reset test (ctrl_reset
bench) starts every input and state unknown and finds no unknown output
after reset.

.. figure:: layout_ctrl.png
   :width: 80 %

   lewstim_ctrl after the stock flow (make ctrl-flow, make ctrl-picture).

11. Noise
=========

ngspice has no periodic noise analysis and its devices are silent in
transient, so the comparator's input-referred noise is an estimate from
.noise at the integration operating point: comparator enabled, reset switch
open, latch precharged and the comparison node at vcm (comparator_noise
bench of plots/lewstim_plots.toml, tt, schematic). The noise is referred to
a current at the comparison node through the preamplifier's differential
output. The figures are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Figure
     - Estimate
   * - input noise current, 1 kHz to 500 kHz (one 1 us integration cycle)
     - 0.097 nA rms
   * - input noise density at 500 kHz
     - 223 fA/rtHz
   * - output noise from 1 kHz to 100 MHz, referred through the integrator
     - 0.40 nA rms
   * - reset switch kT/C on 2 pF, hand calculation
     - about 0.09 nA

Even the wide-band figure is under 1/2000 of one trim step at the replica
(about 0.9 uA) and below the comparator's decision offset, so noise does not
move the calibration.

12. High-compliance mode
========================

In high-compliance mode the bridge's high side runs from vhv, about
vdd + vsw, where vsw is a rail one NMOS gate-source voltage below vdd. A
cross-coupled doubler with MIM flying capacitors, clocked by a starved ring
oscillator, lifts vhv, and a stacked bridge (a switch over a cascode on each
side, the low-side cascodes in isolated p-wells) keeps every device within
3.6 V. In normal mode vsw is 0 and a bypass PMOS ties vhv to vdd. The
oscillator, the pump and the stacked bridge exist as separate blocks under
spice/hv and are not yet in the channel, whose bridge is Part 1's. The hv
and hvstress benches of the channel's sign-off hold them in a fixture of
their own with the sink and the level shifters, and their figures below
come from the CI run of 2938124 (schematic). The pump's own figures come
from its unit deck, run by hand through benches/hv/lewstim_hv.toml.

12.1 Sequence
-------------

The controller samples hv in the off state only, and calibration always runs
in normal mode. Between pulses the hardware stays in normal mode, so the
mode costs nothing when idle. The steps of an HV pulse are given in the
table below, in 1 MHz cycles.

.. list-table::
   :header-rows: 1
   :widths: 18 42 10 30

   * - Step
     - Outputs
     - Cycles
     - Reason
   * - bypass
     - byp low, bridge off, sink disabled
     - 1
     - the bypass opens while vsw is still 0
   * - warm-up
     - hv_en and pump_en high together
     - 1
     - at least twice the slowest pump settling
   * - pulse
     - park1, phase A, park2, phase B, park1, the pump running
     - 8 + 2 width
     - park draws the sink's current from vhv
   * - drain
     - bridge off, pump_en low and byp high on the same edge
     - 1
     - vhv drains into vdd through the bypass
   * - release
     - hv_en low, busy still high
     - 1
     - the pump pulls vsw to 0 once vhv is near vdd

A reset returns hv_en, byp and pump_en to normal mode at once. The pump
holds the order by itself: the vsw follower stays on until a NOR of hv_en
and a tap of the vhv bleeder releases it, so the span vhv - vsw never
exceeds vdd.

12.2 Pump
---------

The pump runs at about 10 MHz with 206 pF flying capacitors, which keeps
f C at 2.19 mS at slow with wcs capacitance. Its capacitors are all MIM,
574,000 um2 in all, which once drawn lie above the channel's other blocks.
The figures of the pump_unit deck (oscillator and pump, 1.03 mA drawn from
vhv from pump_en, then released, an exit and a reset; schematic) are given
in the table below. slow and slow_cold run at 3.0 V.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - tt
     - slow
     - slow_cold
     - fast
   * - pump frequency (MHz)
     - 9.57
     - 9.69
     - 8.37
     - 10.98
   * - vhv at the bottom of its ripple under 1.03 mA (V, 4.45 needed)
     - 5.38
     - 4.79
     - 4.73
     - 5.98
   * - vhv ripple, peak to peak (V)
     - 0.115
     - 0.095
     - 0.127
     - 0.127
   * - settling, pump_en to vhv within 2 % (us)
     - 0.25
     - 0.26
     - 0.30
     - 0.21
   * - vhv within 0.2 V of vdd after byp rises (us)
     - 0.035
     - 0.045
     - 0.040
     - 0.029
   * - vsw below 0.2 V after hv_en falls (us)
     - 0.27
     - 0.37
     - 0.28
     - 0.22
   * - supply current from vdd while pumping, mean and peak (mA)
     - 2.79, 30.3
     - 2.59, 22.5
     - 2.56, 25.3
     - 3.15, 38.0
   * - largest device voltage over 3.6 V (ratio)
     - 0.93
     - 0.85
     - 0.87
     - 1.016

The peak current from vdd flows at every plate transition, twice a period,
and assumes that vdd is an ideal supply at the pump. The supply's own
decoupling was not part of any run. At fast, the follower's gate is pushed
above vdd at the second entry (3.656 V across xr3n), which is over the
stress rule and open.

12.3 Compliance and stress
--------------------------

The hv deck runs the oscillator, pump, stacked bridge, the sink and the
level shifters at 3.0 V, with trim and code as static inputs: HV entry with
the pump started into full-scale load in park1, then phase A and phase B,
each into 100 Ohm and then 3.5 kOhm, and the exit. Its figures are given
in the table below.

.. list-table::
   :header-rows: 1
   :widths: 48 13 13 13 13

   * - Figure
     - tt
     - slow
     - slow_cold
     - fast
   * - current into 3.5 kOhm against 100 Ohm, worse phase (%)
     - 0.039
     - 0.045
     - 0.036
     - 0.036
   * - pump settling into full-scale load (us)
     - 0.20
     - 0.22
     - 0.25
     - 0.17
   * - vsw under full-scale load (V)
     - 2.16
     - 2.11
     - 2.09
     - 2.22
   * - vsw's drop from its unloaded level (V, at most 0.25)
     - 0.121
     - 0.115
     - 0.105
     - 0.128
   * - delivered current's ripple within a pump period, peak to peak (uA)
     - 123
     - 87
     - 101
     - 161
   * - peak current from vdd (mA)
     - 44
     - 34
     - 38
     - 53

The hvstress deck runs an HV pulse into 100 Ohm and 10 nF, the exit, a
normal pulse right after it, and an HV pulse cut by a reset, at the corner's
own vdd. Its figures are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 48 13 13 13 13

   * - Figure
     - tt
     - slow
     - slow_cold
     - fast
   * - net charge of the HV pulse (pC)
     - 40.3
     - 100.6
     - 108.6
     - 12.6
   * - net charge of the normal pulse after it (pC)
     - 63.2
     - 135.6
     - 137.6
     - 5.6
   * - largest device voltage against 3.6 V (ratio)
     - 1.0018
     - 0.904
     - 0.923
     - 1.097

The largest voltage at tt and fast is across Nc1's gate and source in the
normal pulse after the HV pulse, whose source is kicked below vss (3.948 V
at fast). The stress rule is therefore not met at tt and fast.

In park2 after phase A the floating electrode rises above vhv by the charge
of the phase over the electrode's capacitance. Pc1's gate to drain then
holds (vhv - vsw) plus that excess, so the excess must stay below
3.6 V - (vhv - vsw), which at fast, where vhv - vsw is close to vdd, is the
pump's own drop under load. In the stacked bridge's own deck at fast the
bound was 0 V with ideal rails at exactly vdd + vsw and 0.10 V with vhv
0.1 V lower. The charge of one phase over the electrode's capacitance must
stay below that bound, and hvstress has not yet run at it. The stacked
bridge's timing deck also puts 3.82 V on Ns2 drain to body at fast in both
modes. The mode is therefore not yet within the stress rule at fast.

13. What was not run
====================

The following were not run, or were run only in part:

* The bridge, comparator and level shifters are not drawn, so their rows are
  on schematics with estimated wire loads.
* The crossing corners (fast transistors at 3.0 V and 85 C, and each
  transistor corner against the opposite passive corner) were run once on
  the schematics outside CI (doc/crossings.rst); tt with wcs and bcs
  passives was not run.
* Mismatch runs are at tt only, 30 fixed-seed samples a row. ngspice draws
  each device's mismatch as it expands the netlist, so a layout change that
  reorders the extracted core's devices draws a different set of samples
  with the same seeds. The model's Monte Carlo run uses a comparator offset
  sigma from a hand estimate, since no mismatch row covers the comparator.
* The offstate bench's operating points converge only through ngspice's
  transient fallback.
* The vss return's resistance is a hand calculation at typical sheet
  resistance, since extraction is capacitance only.
* The kit's DRC deck that CI runs judges LU.b by whole N+ active polygons,
  so a polygon with one part near a tie passes. The distance of each part
  to a substrate tie (section 9) was measured once outside CI on the GDS of
  make layout, by growing the ties in 0.5 um steps; CI does not repeat it.
* DRC density and antenna rules were not run on the sink. The controller's
  GDS was checked once with the kit's full KLayout rule set (density off)
  outside CI, with zero errors; CI does not repeat it.
* The high-compliance blocks are not in the channel. hvpulse was not run in
  high-compliance mode, the current against load in that mode was not
  swept, and hvstress runs with a placeholder electrode capacitance, not at
  the bound of charge over capacitance.
* comparator_decide and the model bench's comparator run take more Newton
  iterations a run than their allotment of 20,000 (about 100,000 and
  40,000).
