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
subcircuit under spice/, and spice/lewstim_afe.spice joins them.

| Cell | Contents |
|---|---|
| lewstim_core | input mirror, trim DAC (50 + 31 units and a half unit), PMOS return, cascoded reference diode, 63 DAC units with switches, replica, output cascode, vxref and bias taps |
| lewstim_ota | PMOS-input folded-cascode OTA, cap_cmim compensation, output clamp when disabled |
| lewstim_hbridge | P1, P2, N1, N2, discharge device D, gate drivers with make-before-break timing and a D/P interlock |
| lewstim_comparator | reset switch to vcm, vcm divider, preamplifier, StrongARM latch, SR output latch |
| lewstim_levelup, lewstim_leveldown | 1.2 V to vdd and vdd to 1.2 V shifters; levelup holds its output low while vddd is absent |
| lewstim_ctrl (rtl/) | calibration SAR and pulse sequencer, SystemVerilog |

## 2. Results

Every figure below is from `signoff run signoff/lewstim.toml` in CI on schematic
transistors (kit models, estimated wire loads, no layout yet), over the
corners tt (3.3 V, 27 C), slow (ss, 3.0 V, 85 C, wcs), slow_cold (ss, 3.0 V,
0 C, wcs) and fast (ff, 3.6 V, 0 C, bcs). Mismatch rows use 30 fixed-seed
samples at tt. The table gives the worst value over the runs of each row.

| Row | Bench | Runs | Limit | Worst | Status |
|---|---|---|---|---|---|
| fs_calibrated, calibrated full-scale error | startup | 4 corners x ibias_scale 0.9, 1.0, 1.1 | within 2 % | +0.43 % (fast, 1.0); range -0.24 to +0.43 % | met, schematic (stretch 1 % met too) |
| function_typical | startup | tt, ibias_scale 1.0 | within 2 % | +0.30 % | met, schematic |
| fs_untrimmed, error at trim code 16 | trim | 4 corners x 3 bias points | within 20 % | +11.30 % (fast, 1.1) | met, schematic |
| net_charge | startup | 12 runs | 250 pC | 1.18 pC (tt) | met, schematic |
| cal_cycles | startup | 12 runs | 60 | 45 | met, schematic (controller in d_cosim) |
| idle_current | startup | tt | 200 uA | 62.1 uA | met, schematic |
| powerup_charge | startup | 12 runs | 250 pC | 2.86 pC (slow) | met, schematic |
| dnl | dnl | 30 samples | 0.5 LSB | 0.086 LSB | met, schematic (stretch 0.25 LSB met too) |
| unit_matching | dnl | 30 samples | 1 % sigma/mean | 0.43 % | met, schematic |
| trim_span_down, trim_span_up | trim | 12 runs | 20 % | 24.18 %, 22.65 % | met, schematic |
| trim_steps | trim | 30 samples | 0.5 step | 0.144 step | met, schematic |
| compliance, 2 kOhm against 100 Ohm at 3.0 V | compliance | 4 corners | 1 % | 0.0001 % | met, schematic |
| sink_stability, phase margin | stability | 4 corners, codes 1 and 63, 100 Ohm and 2 kOhm | 50 deg | 86.1 deg (fast) | met, schematic |
| off_short, off-state discharge (own row) | offstate | 4 corners | 90 % | 95.5 % (slow) | met, schematic |
| ctrl_reset, unknown outputs after reset | ctrl_reset (Icarus) | once | 0 | 0 | met |
| model_agreement | model | | 1 % | | pending: no model yet |
| ctrl_bench | | | 0 | | pending: the testbench has no real-number model around it yet |
| ctrl_route, ctrl_setup_slack, ctrl_hold_slack | | | | | pending: no flow script yet |

Binding figures 1 and 3 of the specification ask for extracted transistors.
No layout is drawn yet, so those rows are met on the schematic only and the
layout stands in signoff/pending. The startup bench prints its CPU time
(cpu_s), 755 to 1157 s per run with 8 runs sharing the cores. A whole CI run took 1973 s (33 minutes) of wall time on 8 cores, over the 30-minute aim, mostly in the 12 startup runs.

## 3. Use

`make` builds the controller's d_cosim library and runs the startup bench at
the typical corner, printing its figures. `make test` is the test command
that CI runs: the Python measurement tests (pytest), the controller's Icarus
testbench and reset test, Verilator lint with a Yosys synthesis check, and
the d_cosim build.

The project needs these tools on the machine: ngspice 45 with XSPICE, the
IHP SG13G2 kit under $PDK_ROOT, Verilator, Icarus Verilog, Yosys, Python 3
and the sign-off command `signoff`. `signoff run signoff/lewstim.toml` is the
project's sign-off. Its last line gives the verdict, and only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is on the pending
list, signoff/pending, which CI prints. `.ci/run` installs what is missing,
builds from source, runs `make test`, runs `signoff run` on every
configuration in signoff/ and prints signoff/pending.

## 4. Documents

doc/design_review.rst holds the review of the plan and the test that covers
each finding. doc/failures.rst records each design failure met, with its
cause and fix.
