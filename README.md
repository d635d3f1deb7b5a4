# lewstim

lewstim is one self-calibrating biphasic current-stimulator channel for an
implantable neuromuscular stimulator, on IHP SG13G2 with sg13_hv devices at
3.0 to 3.6 V and 0 to 85 C. A 6-bit binary-weighted NMOS DAC sinks 16 uA per
step (1.008 mA at code 63) through a regulated-cascode output device. An
H-bridge steers that one sink through the electrode in both directions, so
both phases of a pulse share the same current source. A 5-bit gain trim in
the bias mirror is set at every power-up by a successive-approximation
controller, which compares a 1/16 replica of full scale with a 63 uA
precision reference.

The specification's second part adds a high-compliance mode (a charge pump
lifts the bridge's high side to about vdd + vsw, so full scale holds into
3.5 kOhm from 3.0 V) and a 128-word amplitude memory for shaped waveforms.
The controller runs the high-compliance sequence: the bypass opens a cycle
ahead of the pump, one cycle of warm-up, the pump running through every
bridge state of the pulse, then one cycle for vhv to drain and one for vsw
to be released. The oscillator, the MIM charge pump at 10 MHz and the
stacked bridge are under spice/hv. The hv and hvstress benches run them in
CI in a fixture of their own with the sink, where full scale into 3.5 kOhm
holds within 0.045 % of its value into 100 Ohm at every corner, but the
stress rule is missed at tt and fast. They are not in lewstim_afe yet: with
the stacked bridge in the channel the startup bench stopped in one of
twelve runs and the static benches' operating points failed
(doc/failures.rst, 6.4 and 6.5). The memory is not started. signoff/pending lists every row and part of Part 2 that is not
built or not met, with the reason and the best figure.

## 1. Block diagram

```
 ibias --> [input mirror -> 5-bit trim DAC + half unit -> PMOS return -> reference diode] --vg--+
                                                                                              |
        +------------------------------- vg (DAC gate line) ---------------------------------+
        |                                   |
 [replica, 4 units at 63/64] --rep--+   [DAC, 63 units, binary 1..32] --x--+
                                    |                                      |
 iref (63 uA) -----> comparison node                     [OTA: inn = x, inp = vxref] --> cg
                          |                                                |
 [integrating comparator: reset to vcm, preamp, StrongARM, SR latch]  [cascode] --> sink
                          |                                                |
 clk, rst_n, pulse --> [lewstim_ctrl, 1.2 V] -- level shifters --> trim, code, bridge, dis
                                                                           |
            vdd -- P1 -- e1 ==== electrode ==== e2 -- P2 -- vdd            |
                         e1 -- N1 --+-- N2 -- e2                           |
                                    +--------------- sink -----------------+--- D (off state) -- vss
```

The blocks are listed in the table below. Each leaf is one hand-written
subcircuit under spice/, and spice/lewstim_afe.spice joins them. The output
sink (lewstim_core and lewstim_ota) is drawn, each cell by one klayout.db
script under layout/.

| Cell | Contents | Layout |
|---|---|---|
| lewstim_core | input mirror, trim DAC (50 + 31 units and a half unit), PMOS return, cascoded reference diode, 63 DAC units with switches, replica, output cascode, vxref and bias taps | layout/lewstim_core.py, 88570 um2 |
| lewstim_ota | PMOS-input folded-cascode OTA, cap_cmim compensation, output clamp when disabled | layout/lewstim_ota.py, 6549 um2 |
| lewstim_hbridge | P1, P2, N1, N2, discharge device D, gate drivers with make-before-break timing and a D/P interlock | schematic only |
| lewstim_comparator | reset switch to vcm, vcm divider, preamplifier, StrongARM latch, SR output latch | schematic only |
| lewstim_levelup, lewstim_leveldown | 1.2 V to vdd and vdd to 1.2 V shifters; levelup holds its output low while vddd is absent | schematic only |
| lewstim_ctrl (rtl/) | calibration SAR, pulse sequencer and the high-compliance entry and exit, SystemVerilog | stock OpenROAD flow (flow/) |

The high-compliance blocks are listed in the table below. None of them is
in spice/lewstim_afe.spice. The hv and hvstress benches of
signoff/lewstim.toml hold them in their own fixture (benches/hv), and their
unit decks run by hand through benches/hv/lewstim_hv.toml (schematic). The
stacked bridge is named lewstim_hbridge_hv there, beside the channel's
lewstim_hbridge, which it will replace.

| Cell (spice/hv) | Contents | State |
|---|---|---|
| lewstim_osc | three-stage current-starved ring biased from its own rhigh resistor into a diode, complementary phases | 8.4 to 11.0 MHz over the four corners |
| lewstim_pump | vsw follower in an isolated p-well, cross-coupled doubler with 206 pF MIM flying capacitors, MIM output and vsw capacitors (574,000 um2 of MIM in all), plate drivers from vsw, bypass PMOS with its gate in [vsw, vhv], vsw release from a bleeder tap | headroom met at four corners; 2,101 to 2,862 time points a microsecond of pumping in its own deck at trtol 20; stress 1.016 at fast; operating point only through gmin stepping |
| lewstim_hbridge_hv (stacked) | Ps over Pc, Nc in isolated p-wells over Ns, high-side shifters to [vsw, vhv], Ps gates sensed in their own domain | timing met at four corners in both modes; stress 1.06 at fast; the channel's static operating points fail with it |

## 2. Results

Every figure below comes from one run of `.ci/run` on a clean clone of
commit 2938124, which ran `signoff run` on the three configurations. The
corners are tt (3.3 V, 27 C), slow (ss, 3.0 V, 85 C, wcs), slow_cold (ss,
3.0 V, 0 C, wcs) and fast (ff, 3.6 V, 0 C, bcs). Mismatch rows use 30
fixed-seed samples at tt.

In every channel bench lewstim_core and lewstim_ota are simulated from their
extracted layouts: Magic's capacitance-only netlist, with the parallel
fingers of each device merged and the shorted dummy units dropped
(`make extracted`). The other blocks have no layout yet and are simulated
from their schematics with estimated wire loads, so signoff labels the rows
of signoff/lewstim.toml "met on the schematic". The sink's own configuration
(signoff/lewstim_sink.toml) simulates Magic's netlist as extracted.

The rows of the channel are listed in the table below, each with the worst
value over its runs.

| Row | Bench | Runs | Limit | Worst | Status |
|---|---|---|---|---|---|
| fs_calibrated, calibrated full-scale error | startup | 4 corners x ibias_scale 0.9, 1.0, 1.1 | within 2 % | +0.43 % (fast, 1.0); range -0.24 to +0.43 % | met (stretch 1 % met too) |
| function_typical | startup | tt, ibias_scale 1.0 | within 2 % | +0.30 % | met |
| fs_untrimmed, error at trim code 16 | trim | 4 corners x 3 bias points | within 20 % | +11.30 % (fast, 1.1); range -9.15 to +11.30 % | met |
| net_charge | startup | 12 runs | 250 pC | 1.15 pC (tt, 0.9) | met |
| cal_cycles | startup | 12 runs | 60 | 35 | met (controller in d_cosim) |
| idle_current | startup | tt, the reference switched off at cal_done | 200 uA | 62.1 uA | met |
| powerup_charge | startup | 12 runs | 250 pC | 3.78 pC (slow, 0.9) | met |
| dnl | dnl | 30 samples | 0.5 LSB | 0.090 LSB | met (stretch 0.25 LSB met too) |
| unit_matching | dnl | 30 samples | 1 % sigma/mean | 0.45 % | met |
| trim_span_down, trim_span_up | trim | 12 runs | 20 % | 24.18 %, 22.65 % | met |
| trim_steps | trim | 30 samples | 0.5 step | 0.169 step | met |
| compliance, 2 kOhm against 100 Ohm at 3.0 V | compliance | 4 corners | 1 % | 0.0001 % | met |
| sink_stability, phase margin | stability | 4 corners, codes 1 and 63, 100 Ohm and 2 kOhm | 50 deg | 84.4 deg (fast) | met |
| ctrl_reset, unknown outputs after reset | ctrl_reset (Icarus) | once | 0 | 0 | met |
| off_short, off-state discharge (own row) | offstate | 4 corners | 90 % | 95.5 % (slow) | met |
| cal_mismatch, calibrated error under mismatch (own row) | calsearch | 30 samples | within 2 % | +0.79 % (sample 5); range -0.76 to +0.79 % | met |
| cal_mismatch_stretch (own row) | calsearch | 30 samples | within 1 % | +0.79 % (sample 5) | met |
| bridge_overlap, high-side hand-over (own row) | hbridge_timing | 4 corners | 0 to 10 ns | 8.27 ns (slow) | met |
| bridge_make_before_break, low-side change (own row) | hbridge_timing | 4 corners | 0.5 ns | 3.53 ns (fast) | met |
| levelup_powerup, shifter output with vddd absent or ramping (own row) | levelup_power | 4 corners | 0.3 V | 0.115 V (slow_cold) | met |
| comparator_offset, decision offset (own row) | comparator_decide | 4 corners | within 63 nA | -0.92 nA (fast) | met |
| model_agreement, model full scale against the transistors | model | 4 corners, at ibias_scale 0.9 and 1.1 | 1 % | 0.023 % (fast) | met (same trim code on both sides at every point) |
| model_trim_steps, trim step error from the model's weights (own row) | model | 4 corners | 0.5 step | 0.014 step (slow) | met |
| ctrl_bench, controller testbench around the model | ctrl_bench (Icarus) | once | 0 | 0 (164 calibrations, 26 pulses of which 13 in HV mode, 19 resets) | met |
| ctrl_route, routing violations | ctrl_flow | once | 0 | 0 | met |
| ctrl_setup_slack, slow and fast, 5 % derate | ctrl_flow | once | 0 ns | 9.632 ns (slow) | met |
| ctrl_hold_slack, slow and fast, 5 % derate | ctrl_flow | once | 0 ns | 0.101 ns (fast) | met |
| hv_compliance, 3.5 kOhm against 100 Ohm in high-compliance mode at 3.0 V | hv | 4 corners | 1 % | 0.045 % (slow); range 0.036 to 0.045 % | met |
| hv_startup, pump_en to vhv within 2 % under full-scale load, 3.0 V | hv | 4 corners | 8 us | 0.25 us (slow_cold) | met |
| pump_warmup, the same against half the one-cycle warm-up (own row) | hv | 4 corners | 0.5 us | 0.25 us (slow_cold) | met |
| vsw_under_load, vsw's drop under full-scale load (own row) | hv | 4 corners | 0.25 V | 0.128 V (fast) | met |
| hv_net_charge, HV pulse and the normal pulse after it (own row) | hvstress | 4 corners | 250 pC | 137.6 pC (slow_cold, normal pulse) | met |
| hv_stress, device voltages over the stress rule (own row) | hvstress | 4 corners | 1 | 1.097 (fast, Nc1 gate to source); 1.0018 at tt | missed at tt and fast, pending |
| hv_function_typical | hvpulse | tt | within 2 % | not run | pending |

The drawn sink's configuration, signoff/lewstim_sink.toml, gave SIGNOFF PASS
in the same run. Its rows are given in the table below.

| Check | Result |
|---|---|
| DRC, kit's KLayout deck | 0 errors in lewstim_core and lewstim_ota (density and antenna rules not run) |
| LVS | both cells match their schematics |
| sink_stability, the two extracted cells with resistor loads | 84.3 to 85.6 deg over the four corners, limit 50 deg |
| planted fault layout_switch_gate | caught by LVS |

The channel's verdict was SIGNOFF OPEN: every row of Part 1 was met, the
locked rows hv_compliance and hv_startup were met at every corner, the three
planted faults of the channel (unreset_busy, discharge_gate_parity and
trim_unit_length) were caught, and the only failing items were
hv_function_typical, whose bench needs the high-compliance blocks in
lewstim_afe, and the own row hv_stress, both in signoff/pending. The
amplitude memory's configuration, signoff/lewstim_mem.toml, gave SIGNOFF
OPEN with both of its rows pending. Every stretch row was met.

Every bench prints its Newton iterations a run: newton_iterations from the
last count that ngspice's rusage printed, or traniter for the startup
bench, whose allotment counts its transient. The counts of the same run are
given in the table below against the allotments.

| Bench | Newton iterations a run | Allotment |
|---|---|---|
| startup | 43,328 to 56,717 (traniter) | 60,000 |
| trim, dnl, calsearch, compliance, stability, offstate | 578 to 4,412 | 20,000 |
| hbridge_timing | 12,132 to 14,081 | 20,000 |
| levelup_power | 6,966 to 7,237 | 20,000 |
| hv | 61,876 to 79,847 (traniter) | 30,000, over (pending) |
| hvstress | 71,780 to 87,537 (traniter) | 25,000, over (pending) |
| comparator_decide | 97,530 to 101,734 | 20,000, over (pending) |
| model, its largest ngspice run | 38,703 to 40,521 | 20,000, over (pending) |

The whole CI run took 1276 s of wall time on 8 cores and 7883 s of CPU (131
CPU-minutes), both printed by .ci/run. On a 2-core machine the wall time is
about half the CPU time plus 4 minutes, about 70 minutes. The hv and
hvstress benches took 297 to 513 s of CPU a run, and the startup bench's 12
runs 205 to 272 s with 9716 to 10201 accepted time points. ngspice's
elapsed time a run was at most 274 s in startup, 458 s in hv and 521 s in
hvstress, each within half of its bench's 30-minute time-out. The rule of
300 s a run has given way to the allotments of Newton iterations above. The
startup measurement prints both phase lengths; every run gave 50000 ns for
each.

The static calibration search and the startup bench were compared once
outside CI at tt. calsearch without mismatch ends on trim code 15 with
+0.296 % of error, and a run of the startup deck that saved the trim lines
ended on the same code.

The high-compliance unit decks were run by hand through
benches/hv/lewstim_hv.toml (schematic). Their figures are given in the
table below, and those of hv and hvstress in doc/datasheet.rst, section 12.

| Deck | Corner | Figures |
|---|---|---|
| pump_unit | tt, slow, slow_cold, fast | 9.6, 9.7, 8.4 and 11.0 MHz; vhv at the bottom of its ripple under 1.03 mA 5.38, 4.79, 4.73 and 5.98 V (4.45 V needed at slow and slow_cold); settling 0.25, 0.26, 0.30 and 0.21 us; 2,410, 2,296, 2,101 and 2,862 time points a microsecond of pumping; stress ratio 0.93, 0.85, 0.87 and 1.016 |
| hbridge_stacked | fast | stress ratio 1.062 in normal mode and 1.063 in HV mode (Ns2 drain to body) |

Three points stay open in the channel. The offstate bench's operating points
converge only through ngspice's transient fallback, which signoff notes in
the run. The hand calculation of the core's vss return uses typical sheet
resistances only. In normal mode the channel's bridge is not within the
stress rule at tt and fast: for a few ns at each change from off to park1,
P2's drain to source reaches 3.76 V at tt (3.3 V) and 4.12 V at fast (3.6 V,
ibias_scale 1.1), while every corner at 3.0 V stays within 3.42 V
(benches/stress.py over runs of the startup deck, outside CI, the bridge
from its schematic; the datasheet, section 4.4).

## 3. Use

`make` builds the controller's d_cosim library, the layouts and their
extracted netlists, and runs the startup bench at the typical corner,
printing its figures. `make test` is the test command that CI runs: the
Python measurement tests (pytest, with pytest and numpy installed from PyPI
into its own venv under build/test on first use), the controller's Icarus
testbench around the channel model and its reset test, Verilator lint with
a Yosys synthesis check, and the d_cosim build. Each of the two commands
works on a fresh clone by itself. `make layout` writes
build/gds/lewstim_core.gds and build/gds/lewstim_ota.gds from the scripts
under layout/, and `make extracted` runs Magic's extraction through `signoff
extract` and merges the parallel fingers. `make ctrl-flow` takes the
controller through the kit's stock OpenROAD flow in build/flow and prints its
routing violations and slacks, and `make ctrl-picture` draws
doc/layout_ctrl.png from its GDS.

The high-compliance unit decks run by hand, one corner at a time, for
example `signoff sim benches/hv/lewstim_hv.toml pump_unit --corner tt`:
osc_unit, pump_unit, hbridge_stacked and hvpulse, which needs the blocks in
lewstim_afe and does not run yet.

Three targets run outside CI and record their results in the documents.
`make crossings` runs each block's shortest bench at three crossing corners
and writes build/crossings/table.md, which doc/crossings.rst records. `make
model-mc` calibrates the channel model 1000 times under mismatch (about an
hour of CPU for its 30-sample transistor rows the first time). `make plots`
runs the plot benches and draws the datasheet's figures into doc/, with
matplotlib from PyPI in a venv of its own under build/plots.

A chip team instantiates the channel model, model/lewstim_channel.sv, in
Icarus (`iverilog -g2012`) beside rtl/lewstim_ctrl.sv, and gives every
simulation a parameter file with `+lewstim_params=FILE`: the committed
model/lewstim_tt.params, or lewstim_CORNER.params from the model bench's
run folder at another corner (`make model-params` rewrites the typical one).
A missing or garbled file stops the run. The testbench drives vdd (V), ibias
(A, 10 uA nominal), iref (A, 63 uA), rload (Ohm) and cload (F), and reads
i_load, the current from e1 to e2; i_sink and i_replica can be read
hierarchically. The model covers full scale from the bias, trim and DAC
weights, the replica, the integrating comparator's offset and delay, the
gate line's lag, the compliance knee, the bridge states and the off-state
discharge. It leaves out power-up, the level shifters, the sink loop's
switching transients (and so net charge), the bridge's overlap, comparator
kickback and noise, quiescent current, and mismatch other than through the
parameter file. model/README.md gives its equations and parameters.

The project needs these tools on the machine: ngspice 45 with XSPICE, the
IHP SG13G2 kit under $PDK_ROOT, Python with the klayout module
($PYTHON_EXE), Verilator, Icarus Verilog, Yosys, OpenROAD with
OpenROAD-flow-scripts ($FLOW_HOME), Python 3 and the sign-off command
`signoff`. `signoff run signoff/lewstim.toml` and `signoff run
signoff/lewstim_sink.toml` are the project's sign-off. The last line of each
gives the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed is on the pending list, signoff/pending, which CI
prints. `.ci/run` installs what is missing, builds from source, runs `make
test`, runs `signoff run` on every configuration in signoff/ (the channel,
the drawn sink and the amplitude memory, whose rows are all pending), prints
signoff/pending, and ends with its wall time and the CPU time of everything
it ran (bash's `times`).

## 4. Documents

doc/datasheet.rst is the channel's datasheet, with its figures in doc/. Its
section 12 describes the high-compliance mode.
model/README.md describes the channel model. doc/design_review.rst holds the
review of the plan, of the landings and of the plan of Part 2, with the test
that covers each finding or the word pending. doc/failures.rst records each
design failure met, with its cause and fix. doc/crossings.rst holds the
crossing corners' results.
