======================
lewstim design failures
======================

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
of another length. The data columns now carry a sig_ prefix.

2.4 vlnggen output name and status
----------------------------------

vlnggen names its library after the first argument that ends in .v, so with
.sv sources it writes a hidden ".so", and it exits with status 0 when
Verilator fails. The Makefile renames the library and tests that it exists.

2.5 Controller testbench gaps found by breaking the RTL
-------------------------------------------------------

Deliberately broken copies of the controller showed four gaps in the first
testbench: the two-step trim sweep computed its target on the wrong scale,
a level-triggered request went unnoticed because amp was 0 in the early
request cases, the settling check accepted a hold of two cycles, and clock
edges while rst_n was unknown masked a missing reset on busy. Each case was
corrected in the testbench, and each broken copy is now caught.
