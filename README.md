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

RESULTS_TABLE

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
