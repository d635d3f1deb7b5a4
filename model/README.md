# lewstim channel model

lewstim_channel.sv is a real-number SystemVerilog model of one lewstim channel
(sink DAC with its trim, replica, calibration comparator and H-bridge) for
chip-level simulation in Icarus Verilog (`iverilog -g2012`). It takes the
controller's vddd-level signals as they leave rtl/lewstim_ctrl.sv, with the
level shifters taken as ideal, and gives the comparator decision and the
electrode current. Its figures come from a parameter file that the model
bench writes from transistor simulations at one corner.

## 1. Ports

The ports are listed in the table below. Currents are positive into the
channel's sink, and the load current is positive from e1 to e2.

| Port | Direction | Type | Meaning |
|---|---|---|---|
| trim[4:0], half | in | logic | trim code and half-step unit |
| code[5:0] | in | logic | DAC code |
| sink_en | in | logic | sink loop enabled; the replica needs it too |
| cal_active | in | logic | replica and comparator enabled |
| cmp_rst | in | logic | comparison node held at its reset level |
| cmp_clk | in | logic | latch strobe, decides on the rising edge |
| p1, p2, n1, n2 | in | logic | bridge switches |
| dis | in | logic | discharge device, read by no equation |
| cmp | out | logic | decision, 1 while the replica is below the reference |
| vdd | in | real | analog supply, V |
| ibias | in | real | bias current, A (10 uA nominal) |
| iref | in | real | calibration reference, A (63 uA) |
| rload | in | real | electrode series resistance, Ohm |
| cload | in | real | electrode series capacitance, F (0 holds its voltage) |
| i_load | out | real | current from e1 to e2 through the load, A |

Two module-level reals can be read hierarchically: i_sink, the sink's
present current, and i_replica, the replica's present current, both in A.

## 2. Equations

The full scale that the gate line settles to is

    fs = ibias * mirror_gain * leg(trim, half) / leg(16, 0)
    leg = trim_base + sum(trim_weight_k * trim[k]) + half_weight * half

with the trim leg counted in unit currents (50 in the base). The gate line
follows fs as a first-order lag of time constant gate_tau. The DAC current is
fs * sum(dac_weight_k * code[k]) / 63, and the replica current is
replica_ratio * fs while cal_active and sink_en are high.

The comparator integrates the reference and the replica from the fall of
cmp_rst, and at the rising edge of cmp_clk sets cmp, after cmp_delay, to
whether the mean replica current was below iref + cmp_offset. It reads low
while cal_active is low.

The bridge states follow the architecture's table. In phase A (P1, N2) and B
(P2, N1) the sink current flows through the load and the series capacitor's
voltage is integrated. The current falls once the headroom left to the sink
and bridge, vdd less the load's drop, nears the knee:

    i = dac * smin(h / (knee_v0 + knee_r * dac), knee_sharpness)
    smin(x, k) = -ln(exp(-k x) + exp(-k)) / k

In park1 and park2 the sink runs at the DAC current and no current reaches
the load. In the off state (N1 and N2 on, P1 and P2 off) the electrode is
shorted, and its capacitor discharges through rload + short_r.

## 3. Parameters

A parameter file holds one `name value` line for each of the 22 parameters
below, with `#` comment lines. A missing plusarg or file, a missing, repeated,
unknown or non-numeric parameter, and a value outside its range stop the
simulation with $fatal. model/lewstim_tt.params comes from the model bench at
tt on the extracted lewstim_core and lewstim_ota (`make model-params`). The
bench writes the file of every corner it runs, lewstim_CORNER.params in its
run folder.

| Parameter | Unit | Taken from (model bench, blocks at ibias_scale 1.0) |
|---|---|---|
| mirror_gain | A/A | full scale at trim 16, code 63, phase A into 1 kOhm, over 10 uA |
| trim_base, trim_weight_0 to 4, half_weight | unit currents | full scale as each trim bit and the half unit turn on |
| dac_weight_0 to 5 | DAC units, 63 in all | load current as each code bit turns on, trim 0 |
| replica_ratio | | replica current in park1 over full scale, trim 16 |
| cmp_offset, cmp_delay | A, s | flip points after a high and a low decision, worse one; clock to output |
| gate_tau | s | replica current after a trim step from 16 to 24, by area |
| knee_v0, knee_r, knee_sharpness | V, Ohm, | cell voltage swept at codes 63 and 32, trim 16 |
| short_r | Ohm | bridge alone in the off state, 0.2 V on the electrode |

## 4. Use

Compile the model with the design, and give each simulation its parameter
file:

    iverilog -g2012 -o sim.vvp top.sv model/lewstim_channel.sv rtl/lewstim_ctrl.sv
    vvp sim.vvp +lewstim_params=model/lewstim_tt.params

Drive vdd, ibias, iref, rload and cload from the testbench, in volts,
amperes, ohms and farads. A load of 1 kOhm and 1 uF stands for the electrode
of the specification's pulse row. The model refreshes its outputs every
10 ns while the load is driven or the gate line moves, and at a fiftieth of
the discharge time constant in the off state. A testbench that loads many
parameter sets in one run can call read_params(FILE) on the instance.

## 5. Not modelled

The model leaves out the supply ramp and power-up, the level shifters, the
sink loop's own recovery after a code or bridge change (so the switching
transients that make up the net charge are absent), the bridge's dead time
and overlap, the comparator's kickback, noise and dependence on its previous
decision, the replica's dependence on the comparison node voltage, quiescent
and leakage currents, and temperature and supply except through the corner's
parameter file and the headroom. Mismatch enters only through the parameter
file, as in the Monte Carlo run (`make model-mc`).

## 6. Agreement with the transistors

The bench model of the channel's sign-off configuration compares the model
with a static SAR search on transistors (the calsearch deck) at ibias_scale
0.9 and 1.1, bias points that supplied no parameter. The model side is the
controller RTL calibrating the model in Icarus, then one full-scale pulse into
1 kOhm and 1 uF. The table below gives the runs of that bench at each corner,
with lewstim_core and lewstim_ota extracted and the other blocks from their
schematics. Both sides chose the same trim code at every point (22 at 0.9, 9
at 1.1).

| Corner | Model, 0.9 | Transistors, 0.9 | Model, 1.1 | Transistors, 1.1 | model_error_pct (limit 1 %) | model_trim_steps (limit 0.5 step) | CPU |
|---|---|---|---|---|---|---|---|
| tt | 1.00685 mA | 1.00705 mA | 1.01029 mA | 1.01029 mA | 0.020 % | 0.013 | 59 s |
| slow | 1.00569 mA | 1.00590 mA | 1.00913 mA | 1.00913 mA | 0.021 % | 0.014 | 65 s |
| slow_cold | 1.00541 mA | 1.00559 mA | 1.00880 mA | 1.00880 mA | 0.018 % | 0.013 | 81 s |
| fast | 1.00814 mA | 1.00837 mA | 1.01165 mA | 1.01162 mA | 0.023 % | 0.013 | 63 s |

## 7. Calibrated error over mismatch

`make model-mc` calibrates the model 1000 times (seed 20241) from
model/lewstim_tt.params with mismatch drawn per unit. The trim unit sigma
(1.60 %) makes drawn trim tables match the mean trim step error of the trim
bench's 30 samples, the DAC unit sigma (0.45 %) is that of the dnl bench's
30 samples, the replica ratio sigma (0.19 %) and the bias chain's gain sigma
(0.66 %) come from the calsearch and trim samples, and the comparator offset
sigma (4 nA) is a hand estimate from the kit's mismatch coefficients, not a
simulation. The result is given in the table below, beside the 30 calsearch
samples on transistors at tt.

| Figure | Model, 1000 draws | Transistors, 30 samples |
|---|---|---|
| mean | +0.008 % | -0.038 % |
| sigma | 0.475 % | 0.426 % |
| worst | -1.349 % | +0.791 % |
| mean - 3 sigma, mean + 3 sigma | -1.42 %, +1.43 % | |
| beyond 1 %, beyond 2 % | 14, 0 | 0, 0 |
