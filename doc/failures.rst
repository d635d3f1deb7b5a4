=======================
lewstim design failures
=======================

1. Circuits
===========

Each entry gives what failed, its cause and the fix.

1.1 Comparator decision following the previous one
---------------------------------------------------

The StrongARM outputs first drove a NAND output latch directly. Those gates
load the two latch nodes differently depending on the stored state, so the
flip point moved to +40 nA and a 90 mV preamplifier difference still resolved
the wrong way. Equal isolation inverters between the StrongARM and a NOR
output latch brought the flip point to +4 nA (comparator_decide unit bench,
tt, schematic).

1.2 Comparator kickback through the vcm tap
-------------------------------------------

After the input pairs were enlarged the flip point moved to +15.8 nA. Latch
kickback reached the 25 kOhm vcm divider tap through the preamplifier, while
the 2 pF on the input node barely moved. A 2 pF capacitor on vcm, equal to the
one on the input, holds the flip point within 1.1 nA at all four corners
(comparator_decide unit bench, schematic).

1.3 Level shifter glitch at power-up
------------------------------------

lewstim_levelup first took its output from the second latch node through two
inverters. Both latch nodes follow vdd before the latch resolves, so the
output rose to 1.1 to 1.5 V during the vdd ramp with vddd absent. The output
is now taken from the first latch node through one inverter and stays below
0.11 V (levelup_power unit bench, four corners, schematic).

1.4 Bridge interlock without an operating point
-----------------------------------------------

The discharge/high-side interlock is a loop through both gate senses, and
with positive feedback around it ngspice's gmin and source stepping failed to
find an operating point in any deck that held the bridge, mostly at
slow_cold. In every legal static state a low command input now cuts the loop
with a series device instead of only overriding it.

1.5 Stack nodes with no path to a rail
--------------------------------------

A node between two off devices, or below an on device that carries no
current, has almost no conductance in the PSP model, and ngspice reported a
singular matrix. The input that is low most of the time now sits at the top
of each stack, with small tie-downs and tie-ups for the remaining states.

1.6 Thin low-side make-before-break
-----------------------------------

The first hold-off inverter (L = 6 um) gave only 0.8 ns of low-side
make-before-break at the fast corner. At L = 12 um it gives 1.7 ns
(hbridge_timing unit bench, fast, schematic).

1.7 OTA bandwidth below target
------------------------------

The first OTA reached 2.0 MHz of GBW at tt with a 16 um input pair and 5 pF.
A 32 um pair with 3.2 pF gives 2.9 to 4.5 MHz over the corners
(ota_open_loop unit bench, schematic).

1.8 Off state left the electrode floating
-----------------------------------------

With the sink disabled in the off state nothing held the sink node low, so
after a pulse N1 and N2 had their sources near vdd and were cut off, and the
electrode floated instead of being shorted. A discharge device from the sink
node to vss, on only in the off state and interlocked with the high side,
closes the path. The offstate bench holds the electrode's common mode near
vdd with 10 MOhm and measures 96.6 % of the ideal discharge current (tt,
schematic).

2. Benches and tools
====================

2.1 Comparator bench with the reference on at time zero
-------------------------------------------------------

The unit bench turned its reference current on at t = 0 while the comparator
was disabled and pulled its input low, and one mismatch sample stopped with
"timestep too small" on the input node. The bench now enables the reference
with the comparator, as the startup bench does with cal_active.

2.2 Control-language vectors lost with their plot
-------------------------------------------------

The compliance search first kept its best trim code in vectors made after an
operating point, and `destroy` removed them with the plot ("vector miss is not
available"). Scalars of length one also refuse indexing. The search now keeps
its state in two-element vectors made before the first analysis and assigns
them by index.

2.3 XSPICE node names shadowing vectors
---------------------------------------

The startup deck first wrote its data under the names clk, busy and p1, which
are also XSPICE digital nodes of the deck, and wrdata refused them as vectors
of another length. The data columns now carry a ``sig_`` prefix.

2.4 Start-up transient stopping during the supply ramp
------------------------------------------------------

With ideal current sources for ibias and the reference, the startup deck
stopped with "timestep too small" at the ibias node near the end of the vdd
ramp unless reltol was 1e-4, which doubled the CPU time. The bench sources
now have 0.3 V of compliance below vdd and 2 pF of pad and cable, as a real
source has. A second stop came at 5.9 to 6.3 us, while the 21 level shifters
resolve together on the vddd ramp: the tt runs and the fast run at
ibias_scale 1.1 stopped there at the default reltol, with or without
rshunt. The deck then ran Gear at reltol 1e-4, at about twice the CPU time.

The cause of the second stop was found later. Once vddd passes about 0.7 V,
the four shifters whose input is high in reset (n1, n2, dis and trim4) lower
their latch node x slowly until the latch snaps. The solver saw x move
slowly, took one step of 150 ns into the snap and could not recover (tt,
schematic, maximum step 250 ns). The supply ramps are now written as 100 ns
segments of the same straight line. Each corner is a breakpoint, so the step
stays near 50 ns through the power-up while a maximum step of 250 ns serves
the rest of the record. Gear at reltol 1e-4 is still needed: with these
ramps, Gear at 1e-3 stopped in the ramp at fast, and the trapezoidal rule at
1e-3 passed the ramp but stopped during calibration at fast.

2.5 Crossing commands read as a phase
-------------------------------------

When p1 rises as n2 falls on one clock edge, both sit above half of vddd for
a few picoseconds, and the startup measurement counted that sliver as a
phase A window. Half of the CI runs at the slow and fast corners then gave no
figures. A window shorter than half a clock cycle is now dropped, since a
phase lasts at least one cycle.

2.6 Bridge unit bench measurements
----------------------------------

The bridge's Ron bench first forced 1 mA with ideal current sources and
returned NaN at slow_cold. It now draws the current through 1 kOhm. The
bridge timing bench first judged conduction against each replica's own
largest current and counted gate displacement current as conduction, which
gave a negative make-before-break and a false shoot-through. Fixed replica
current thresholds, Gear integration and a replica twin with no drain
voltage, whose current is subtracted, corrected both.

2.7 vlnggen output name and status
----------------------------------

vlnggen names its library after the first argument that ends in .v, so with
.sv sources it writes a hidden ".so", and it exits with status 0 when
Verilator fails. The Makefile renames the library and tests that it exists.

2.8 Controller testbench gaps found by breaking the RTL
-------------------------------------------------------

Deliberately broken copies of the controller showed four gaps in the first
testbench: the two-step trim sweep computed its target on the wrong scale,
a level-triggered request went unnoticed because amp was 0 in the early
request cases, the settling check accepted a hold of two cycles, and clock
edges while rst_n was unknown masked a missing reset on busy. Each case was
corrected in the testbench, and each broken copy is now caught.

2.9 Controller clock without analog edges
-----------------------------------------

A digital clock source (d_osc) for the controller removes the breakpoints of
the analog clock's edges, which set about 30 time points per microsecond in
the quiet phases. With it the run stopped at the first change of the
controller's outputs after reset (14.5 us, tt), whatever the maximum step.
The solver reached that instant with a step of up to 250 ns, and the 1 ns
ramps of the output bridges then followed without a cut in step or order.
The analog clock stays, because its edges put the solver on small steps just
before every output change.

2.10 Code sweeps falling back to gmin stepping
----------------------------------------------

The dnl and trim benches stepped their code sources by one code in a dc
sweep. Every code at which a unit switch turned off fell back to dynamic
gmin stepping (33 of 64 codes in dnl), about 2 s a point, so a dnl sample
took 63 s and a trim run 34 s in CI. Turned off in one step, the unit's
drain node keeps only its saturated output conductance, and Newton's first
step sends it far below vss. With the loop's gate held fixed the sweep
converged, and an ideal amplifier in the loop failed the same way, so the
feedback itself is not the cause. The code inputs now move each gate
linearly between its levels at two integer codes, and the sweeps run in
sixteenths of a code and keep the integer points. Eighths still fell back
at some trim codes. At tt on the extracted core one dnl sample took 13 s
and one trim run 9 s of ngspice time, and the currents at the integer codes
agree with the old sweep within 1e-10 A.

2.11 Start-up clock without analog edges
----------------------------------------

The analog clock's 5 ns edges put four breakpoints in every 1 us cycle, and
each breakpoint cuts the step to a tenth of the gap to the next, so the
quiet cycles of the 50 us phases cost about 30 time points each. Three
replacements were tried at tt and fast (extracted core). A sawtooth written
as a pwl source with r= repeat lost most of its breakpoints: the solver
stepped from the edge of cycle 108 straight to 25 ns after it, the clock was
seen late, and phase B started 28.7 ns late (net charge 22.9 pC instead of
1.2 pC). The startup measurement, which now rejects phases that differ by
more than 2 ns, caught it. A behavioural clock with a written triangle
wave that puts one breakpoint on each rising edge kept both phases at
exactly 50000 ns and cut the accepted time points from 9852 to 6391, but
Gear then took more Newton iterations a point, and the iterations, which
set the CPU time, fell by 13 % only (47847 to 41469, tt).

2.12 Start-up integration
-------------------------

With the clock of 2.11 the trapezoidal rule at reltol 1e-4 took about 30 %
fewer iterations than Gear for the same figures, and a clean-clone CI run
of it took 181 to 296 s of CPU a run. It is not robust: with plain supply
ramps it stopped with "timestep too small" at the ibias node in two of
twelve runs (fast at ibias_scale 0.9 in the vddd ramp, slow_cold at 1.1 at
the end of calibration), and damped with xmu 0.4 it passed those two but
stopped in the CI run at tt, ibias_scale 1.1, at 1.75 us in the vdd ramp.
With the 100 ns ramp segments back it stopped at fast, ibias_scale 0.9, at
5.85 us, and with 10 pF on the bias pin it stopped in three of twelve runs
as the level shifters flip on the vddd ramp. Gear through the ramps and the
trapezoidal rule after them, switched with stop and resume, took more
iterations in 60 us than the whole record had taken. The startup bench
therefore keeps its analog clock, Gear at reltol 1e-4 and the segmented
ramps, which passed all twelve runs in each earlier CI, and its CPU time stays
at 466 to 604 s a run in a clean-clone CI run (signoff/pending).

Every run above had a 2.4 uA bias tap for the pump oscillator added to the
core, its cascode gate on ibias and its drain returned to vdd. A clean-clone
CI run of the Gear deck with that tap also stopped at 5.855 us at fast,
ibias_scale 0.9, at the ibias node, a run that had passed in every earlier
CI without it. The tap is therefore left out of the core until the
oscillator joins the channel, and the trapezoidal rule was not tried again
without it.

3. Block benches and crossings
==============================

3.1 Level shifter output into a light load at power-up
------------------------------------------------------

With its output loaded by a bridge command input (a 1/2 um inverter and
20 fF of wire) instead of 0.3 pF, lewstim_levelup lets its output rise while
vdd ramps and the latch has not resolved. The first latch node x lags vdd,
so the output PMOS conducts before the output NMOS can, and the light load
follows it. The levelup_power bench (schematic) measured 0.31 V at
slow_cold with both supplies ramping together (vdd 1.12 V, vddd 0.40 V) and
0.26 V with vddd at 0 V, against 0.3 V. The heavy load stays below 0.12 V.
A PMOS capacitor of 1/1 um from vdd to x (xmcx) now makes x follow the
ramp. The levelup_power bench gives 0.111, 0.105, 0.126 and 0.109 V at tt,
slow, slow_cold and fast (schematic). A hand run of the levelup_unit deck at
tt gave 0.7 ns more falling delay into 0.3 pF, and the bridge's high-side
overlap grew from 6.95 to 7.61 ns at slow (hbridge_timing bench, schematic),
within its 10 ns.

3.2 Comparator bench stopping at the strobe
-------------------------------------------

One bisection run of comparator_decide stopped with "timestep too small" at
the input node, 1.8 ns into the strobe, at fast and at ff_cold_wcs. At
ff_cold_wcs it stopped with or without the inverter load on the level-down
shifter, and a 5 ns step limit did not help there. At reltol 1e-3
the same run decided the wrong way. The deck now sets vntol to 0.1 uV and
abstol to 0.1 pA beside reltol 1e-4, since the decisions turn on 1 nA
integrated over 1 us.

3.3 Search state shadowed by node names
---------------------------------------

The first calsearch deck kept its trim code in a vector named code, which
is also a node of static_sink.inc. After each operating point the node's
voltage hid the vector and indexing it failed. The search vectors now carry
a ``sar_`` prefix.

4. Channel model
================

4.1 Code sweeps through the extracted core
------------------------------------------

The first model bench swept the trim and DAC codes as full DC tables. Every
code at which a unit turned off forced gmin stepping, about 1.7 s a point on
the extracted core and about 2 minutes a run. The bench now ramps each gate
through its 1 kOhm with an injected current and only turns bits on, so the
per-bit weights come from 19 stages in 8 s. The sum of the weights gave the
full tt tables within 0.021 % (trim) and 0.001 LSB (DAC).

4.2 Off-state operating point in the full fixture
-------------------------------------------------

The electrode short in the off state, taken in the whole static fixture, fell
back to a transient operating point (20 to 150 s, and once failed), for the
same reason as the offstate bench's points. The model bench takes the short
from the bridge alone, which converges in 0.6 s.

4.3 Comparator offset bisection
-------------------------------

The first bisection of the comparator's offset moved the wrong end of the
bracket on a high decision, and its state vectors, made after the first
run, vanished with that run's plot (as in 2.2). The bracket now follows the
decision, and the vectors are made before the first analysis.

4.4 Compliance knee shape
-------------------------

A power-law smooth minimum for the knee lost 0.2 to 0.5 % of current at 0.5
to 0.8 V of headroom, where the transistors lose nothing. A log-sum-exp
smooth minimum is used instead: under 0.05 % above 0.5 V of headroom and
1.9 % worst inside the knee (model bench, tt, extracted core and OTA).

4.5 Model time steps
--------------------

A 40-step bisection of the knee every 10 ns made one calibration and pulse
take 2 s in Icarus, too slow for 1000 Monte Carlo draws. The model now takes
a direct path while headroom is ample and refreshes only after 1 mV on the
capacitor or half the gate line's time constant: 165 steps per calibration.
A value read in the same time step as the refresh showed the previous step,
so the model's probe forces a refresh before a reading.

4.6 Residue check at the upper trim rail
----------------------------------------

The controller testbench first reported residues of -0.7 to -2.2 steps at
SAR targets just above trim 31. Those targets lie past the rail, where the
search correctly ends on 31. For a result of 31 the testbench now takes the
next code as one step beyond 31, and checks the residue only where the
reference lies inside that range.

5. Controller flow
==================

5.1 Clock tree root over the fanout limit
-----------------------------------------

With a cluster size of 8 and a buffer distance of 100 um the clock tree's
root drove 16 buffers, twice the Liberty fanout limit, because the tree was
one level too shallow for the 100 um spread of the flip-flops. A buffer
distance of 50 um gives a three-level tree with a fanout of 4.

5.2 Hold at the core's inputs
-----------------------------

After the clock tree, with the port delays on its mean arrival, 17
endpoints missed hold by up to 17 ps: pulse_meta, the held amp and width
registers and the reset synchroniser, fed by core inputs that may change
right at the edge. The repair step after the tree inserts 17 hold buffers,
and the fast corner's hold slack is +0.10 ns (ctrl_flow bench).

6. High-compliance mode
=======================

The blocks of this section are first cuts under spice/hv. They are not in
the channel, and their figures come from their own unit decks (schematic).

6.1 Pump transfer pair draining vhv
-----------------------------------

With non-overlapping bottom-plate phases, both top plates sat at vdd during
the dead time, both cross-coupled transfer PMOS were on, and vhv flowed back
into the flying capacitors: a 0.8 V dip, 5 mA from vdd and 34 mA spikes
(tt). Sense inverters and 3 pF kick capacitors on the transfer gates cured
the dip but made the pump stiff (6.2). The second cut drives the plates
with complementary phases without a dead time and rests with ph1 high, so
both transfer PMOS are never on together at rest. A transfer switch still
conducts while its bottom plate falls, and the flying capacitor reaches
4.28 V at fast after the load is removed.

6.2 Pump time steps
-------------------

The first cut took about 1,000 accepted time points a 50 ns pump period,
about 160 s of CPU a microsecond of pumping, and reltol 1e-3 stopped with
"timestep too small". Without the kick capacitors the second cut takes 450
to 520 points a period at 3.4 Newton iterations a point, about 40 s a
microsecond. The cause is the chain of sharp logic edges (10 to 27 V/ns)
through the oscillator's output gates and the pump's drivers, each of which
holds the step at 5 to 10 ps for 1 to 2 ns. The channel's HV benches need
20 to 40 points a period, so every stage must slew over a few nanoseconds
without leaving a bottom plate undriven.

6.3 Stacked bridge operating point
----------------------------------

With the first-cut stacked bridge in the static fixture, the compliance
deck's trim sweep found no operating point at slow (gmin and source
stepping failed, and the transient fallback stopped at an isolation diode
of the vsw-side well). A plain operating point converged at trim 0 and 16,
and the old bridge converged in the same deck. The channel keeps the Part 1
bridge until this is found.
