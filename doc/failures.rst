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

1.9 Level shifter nodes kicked below vss
---------------------------------------

At fast, every terminal pair of the bridge and of the level shifters that
drive it scanned from hbridge_timing's raw file, lewstim_levelup's x node was
kicked to -0.28 V when xb fell through the gate of xmpa, which put 3.88 V
across xmpa (ratio 1.078 against the 3.6 V of the stress rule). The
pull-down that lets go and the other node's fall through the load's gate
cause it. 1 um pull-downs with 18 fF on both nodes held the kicks to
-0.035 V, but the bridge's high-side overlap grew to 12.16 ns at slow, over
its 10 ns, and 1 um broke the threefold ratio against xmpa at 1.08 V. The
shifter keeps 2 um pull-downs and gains xmkx, which holds x low while xb is
high, and 18 fF from xb to vss. x then reaches -0.079 V at fast, the worst
shifter pair is xldis.xmpa gate to source at 3.69 V (ratio 1.026), and the
overlap at slow is 9.54 ns with the stacked bridge (hbridge_stacked deck,
schematic). levelup_powerup stays at 0.098 to 0.115 V over the four
corners.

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

2.13 Icarus stopping on a queue argument
----------------------------------------

A first draft of the controller testbench's high-compliance checks made
Icarus 13 stop with a segmentation fault. The draft passed a queue to a
task, the likely cause. Plain int arguments took its place.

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

6.4 Stacked bridge operating points in the channel fixtures
-----------------------------------------------------------

With the stacked bridge and the pump held in normal mode in
static_sink.inc, gmin and source stepping failed on every compliance
operating point that started from the previous solution (at slow for the
change from 100 Ohm to 2 kOhm, at tt for the change from phase A to B),
and a fresh operating point at the chosen trim code failed at some corners.
More gmin or source steps, itl1 1000, rshunt, gmin 1e-10, abstol and
vntol, KLU, nodesets on the bridge latches and removing the stack keepers
did not help; removing the bridge's isolation boxes helped partly. A trim
sweep from code 0 to the chosen code after a reset, so that an operating
point is only sought at trim 0, gave 0.040 to 0.063 % at the four corners,
and offstate converged without the transient fallback. The stability deck
still fell back to the transient operating point at code 63 into 2 kOhm
(tt), and calsearch and the model bench, which step their state with alter
and op, were not run. vsw sat at 0.24 to 0.29 V in those operating points
with only the pump's 300 kOhm to vss, or failed, until a nodeset held it at
0. The fixture changes were not kept, since the channel keeps Part 1's
bridge (6.5).

6.5 Start-up with the high-compliance blocks in the channel
-----------------------------------------------------------

The startup bench with the oscillator, pump and stacked bridge in
lewstim_afe and the controller's mode outputs on three more level shifters
stopped with "timestep too small" at xtrtol 20 at tt, ibias_scale 1.0, at
one of three instants: the level shifters flipping on the vddd ramp
(6.29 us), the bridge turning off after calibration (46.59 us) or after the
pulse (160.57 us). ngspice named an isolation-box diode of the pump each
time (xpump.xisomf or xpump.xisoca), but the waveforms saved up to the stop
show the stacked bridge's Ps1 sense latch (poff1) in the middle of its
transition and nothing moving in the pump. Removing one set of isolation
boxes or another only moved the stop between those instants, and itl4 40,
rshunt 1e12, gmin 1e-11 and gmin 1e-10 did not help. At xtrtol 7, 11 of the
12 runs passed (38,250 to 41,395 Newton iterations a run, cal_cycles 35,
full-scale error -0.22 to +0.48 %, net charge 4.2 to 7.3 pC, power-up
charge 18 to 37 pC, idle current 92.8 uA at tt), and the run at fast,
ibias_scale 1.1, stopped at 5.863 us on the supply ramps. A maximum step of
50 ns, or reltol 5e-5, took that run past 12 us. Together with 6.4 the
channel is not yet robust with the stacked bridge, so it keeps Part 1's
bridge without the pump, and the startup bench keeps xtrtol 7: the cut to
xtrtol 20 is not taken.

6.6 High-compliance benches on the first-cut pump
-------------------------------------------------

The hv deck's DC search for the trim code nearest full scale failed with
the stacked bridge at tt (gmin stepping, source stepping and the transient
operating point, ending at xbridge.xisonc1), and it converged without the
bridge. The deck now powers up from 0 V and uses the static reset trim
code. Both HV decks then stopped at about 1.25 us, while vddd ramped with
live commands: the commands are now held low until both supplies are up,
then step to off. With phase A 0.4 us after pump_en, its 100 Ohm current
started 11 % high and settled with a time constant of about 0.13 us, which
gave 1.207 % of compliance, while phase B settled within a pump period; with
1 us of park1 after pump_en the figure is 0.031 % (hv, tt, 3.0 V,
schematic, the first-cut pump and oscillator). In hvstress at tt vsw was
still 2.57 V 0.5 us after hv_en fell, with only the first cut's 300 kOhm
pull-down, so the normal pulse after the HV pulse left 50.7 pC of net
charge. The third-cut pump pulls vsw down actively (6.8).

6.7 Stacked bridge stress at fast
---------------------------------

hbridge_timing of the stacked bridge at fast with bench rails, every
terminal pair scanned, reaches 3.822 V in normal mode and 3.826 V in HV
mode, Ns2 drain to body in both (ratio 1.062 and 1.063): the node between
Nc2 and Ns2, which its keeper holds at vdd, is kicked up when Ns2's gate
rises. 207 devices in each mode are over the ratio of 1, with 112 in normal
mode and 125 in HV mode over 1.01, all rail overshoots of 10 to 200 mV at
the logic's own edges (for example a1 and a1s at 3.74 V, and x1b kicked to
3.80 V by its kick capacitor in HV mode), since vdd at fast is the rule's
3.6 V. A keeper on hp with its gate at vdd let Ps1 turn-on kick hp1 0.5 V
below vsw (4.08 V on Ps1). A PMOS, a diode and a 40 um bias leg in place of
the ln keeper took Ns drain to body down to 3.74 V, but the offstate
operating point then failed at tt, and a slower Ns turn-off stopped the
transient at xisonc1. All were taken back. About 180 fF of MIM on each ln
node was not tried. In the finding-37 case (fast, HV, park2 with only N2
on) the largest excess of the floating electrode over vhv is
3.6 V - (vhv - vsw), set by Pc1 gate to drain, so it is the pump's own drop
at fast; after HV entry with e2 low, hp2 also stays at 2.59 V, below vsw,
and Ps2 sees 3.71 V drain to gate whatever the excess.

6.8 Pump and oscillator third cut
---------------------------------

Each item below was met in pump_unit or osc_unit (schematic) while the
oscillator moved to its own bias and the pump to MIM capacitors, with its
fix.

- An rppd bias resistor ran the ring at 35 MHz at slow and stalled it at
  slow_cold, against 24 to 25 MHz at tt and fast; the cause was not found,
  and an rhigh resistor took its place.
- ph1 taken from a ring node loaded by a 4/8 um inverter swung only 1.37
  to 2.59 V with 10 ns edges; a squaring inverter now drives ph1 and ph2.
- The bias switch between the resistor and the 0.8 V diode was barely on,
  and moved to the vdd side.
- Split plate drivers sized 4 and 8 um let the falling plate lead by
  0.35 ns: vhv dipped 0.64 V and its ripple bottom was 4.38 V at slow. The
  opposite sizing clamped the rising plate's top at vdd and put 4.14 V
  across xg3n at fast. Drivers of 8 and 7 um, 51 pF of MIM from vhv to vsw
  and a larger output capacitor hold the span.
- The follower turned off with hv_en at a reset while vhv was still
  5.1 V, so the span vhv - vsw exceeded vdd by 0.43 V (slow). The follower
  now stays on until a NOR of hv_en and a bleeder tap at 0.38 vhv releases
  vsw. A cascoded PMOS detector tried first held 4.46 V drain to source at
  entry (fast).
- With the bypass turned on by hv_en low as well as by byp, it turned off
  only at the rise of hv_en, racing vsw, and xg3n saw 3.8 V (fast). The
  bypass follows byp alone, which the controller drops a cycle ahead of
  hv_en.
- A 20 um vsw release device kicked gp1 to -0.17 V; 8 um releases vsw in
  0.18 to 0.37 us.
- The ring's enable edges kicked a floating starve node to 4.05 V and a
  tied one to -0.14 V at fast. Rail ties that turn off over about 10 ns at
  enable, and on at once at disable, leave the oscillator and pump at 0.93
  of the rule's limit at tt.
- The follower gate fg is still pushed above vdd at the second entry at
  fast: xr3n drain to source 3.656 V, ratio 1.016, with about 60 devices
  between 1.0 and 1.016 by overshoots of 30 to 55 mV at logic edges.

6.9 Pump time steps at 20 and 10 MHz
------------------------------------

The target is 3,000 accepted time points a microsecond of pumping at the
fastest corner, at Gear and reltol 1e-4 (pump_unit, schematic).

1. 20 MHz, three-stage ring, split plate drivers: 7,342 at tt.
2. 20 MHz, drivers sized to rise first: 9,435 at tt (27 MHz).
3. 20 MHz, plate drivers straight from the phases, cap_cmim flying
   capacitors: 6,138 to 8,188 over the four corners (8,188 at fast). trtol
   20 gave 5,525 at fast but stopped at tt and slow_cold; reltol 1e-3
   with trtol 20 stopped at fast. The oscillator alone stopped at some
   corner with trtol 20, reltol 1e-3, abstol, vntol, rshunt 1e9 or itl4 50.
4. 10 MHz with 206 pF flying capacitors (f C unchanged), trtol 7: 4,266 at
   fast. About 240 points a period went to the two plate transitions and
   150 between them, mostly the ring's own edges. Plate drivers a quarter
   the size gave 4,259: slower edges alone cut nothing.
5. An RC relaxation oscillator with a six-transistor Schmitt trigger took
   176 points a period alone at 7 MHz, but stopped the pump deck with
   "timestep too small" at the trigger's switching (0.45 to 1.04 us) in
   every variant tried, so the ring stayed.
6. 10 MHz with MIM output and vsw capacitors, the shifter cascodes' n-well
   rings tied to their own wells (a zero-bias isolation box stopped trtol
   20 at 4.09 us), trtol 20 and a 2 ns maximum step: 2,410, 2,296, 2,101
   and 2,862 at tt, slow, slow_cold and fast, within the target, with every
   other figure within 1 mV and 1 ns of trtol 7 (3,512 to 4,272). Without
   the 2 ns limit trtol 20 stopped in quiet stretches at xisomf.

The MOS output and vsw capacitors cost 0.25 V of vhv at slow_cold through
their 10 um channels, and the MIM ones do not. With the options of item 6
the hv deck took 2,543 and 2,675 points a microsecond of pumping at slow and
tt, but stopped at xbridge.xisonc1 at slow_cold and fast (3.0 V), and
hvstress stopped there at fast. At the default trtol, with the 2 ns step
kept, both decks ran at every corner tried: hv at 3,420 to 4,592 points a
microsecond and 61,780 to 79,842 transient iterations, hvstress at 76,626
(tt) and 87,445 (fast), against allotments of 30,000 and 25,000. The HV
decks keep the default trtol.

6.10 Low side kicked below vss at park1 entry
---------------------------------------------

hvstress misses the stress rule at tt (1.0018) and fast (1.097): Nc1 gate
to source reaches 3.606 V and 3.948 V as the reset-cut HV pulse enters
park1 from off (6.5 us). The raw file at fast shows the sink node, ln1, ln2,
e1 and e2 all pulled to -0.35 V together at that edge, while Nc1's gate
sits at vdd. The controller drops dis, N2 and the sink's disable on the same
edge; D turns off at once, but N2's turn-off is held back for the low
side's make-before-break, so when Ns2's gate falls its gate capacitance
pulls the whole low-side network down with nothing left to hold it. The
same edge is finding 29's kick of the Part 1 bridge (sink, e1 and e2 to
-0.5 V at the first park1). Holding D on until N2 is off, which the Ps
request's wait on D's gate would follow, is the fix to try; it was not
made in this landing. The same kick comes at every park1 entry of the run
(2.6, 4.7 and 6.5 us). With those three edges left out, the scan of the
same raw file still finds 1.066 at fast (the Ps1 and Ps2 sense inverters,
drain to gate, as the pump starts at 6.1 us), 1.064 (Ns1 drain to body),
1.050 (the request NAND's cut devices) and 1.041 (the pump_en and hv_en
shifters' latch PMOS), so hv_stress needs more than this one fix at fast.

7. Layout
=========

7.1 Bias row beyond the reach of its substrate tie
--------------------------------------------------

lewstim_core's bias row had one substrate tie, below its Metal2 channel, and
the top of XMrc's 10 um active was 20.63 um above it, over the 20 um of the
kit's rule LU.b. The kit's DRC deck passed it, because it judges each N+
active polygon as a whole. A vss row with no vss row above it, whose tallest
device reaches more than 20 um above its own tap, now gets a second tie
over its gate channel. The bias row's N+ active is then within 15 um of a
tie, and the whole cell's within 18 um (ties grown in 0.5 um steps outside
CI, GDS of make layout).
