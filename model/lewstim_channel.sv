// ------------------------------------------------------------------------------
// lewstim_channel.sv    Real-number model of the lewstim channel
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module lewstim_channel (
    input  logic [4:0] trim,
    input  logic       half,
    input  logic [5:0] code,
    input  logic       sink_en,
    input  logic       cal_active,
    input  logic       cmp_rst,
    input  logic       cmp_clk,
    input  logic       p1, p2, n1, n2, dis,
    output logic       cmp,
    input  real        vdd,     // V
    input  real        ibias,   // A, 10 uA nominal
    input  real        iref,    // A, 63 uA
    input  real        rload,   // Ohm, electrode series resistance
    input  real        cload,   // F, electrode series capacitance
    output real        i_load   // A, from e1 to e2 through the load
);

  // ------------------------------------------------------------------------------
  // Parameters, read from +lewstim_params=FILE
  // ------------------------------------------------------------------------------

  localparam int  PARAMS    = 22;
  localparam real STEP_NS   = 10.0;    // ns, update interval while anything moves
  localparam real SETTLED   = 1.0e-7;  // gate line error taken as settled
  localparam real DAC_UNITS = 63.0;

  real mirror_gain;      // A/A, full scale at the reset trim code over ibias
  real trim_base;        // unit currents always in the trim leg
  real trim_weight [5];  // unit currents of each trim bit
  real half_weight;      // unit currents of the half-step unit
  real dac_weight [6];   // DAC units of each code bit, 63 in all
  real replica_ratio;    // replica current over full scale
  real cmp_offset;       // A, replica less reference at the decision flip
  real cmp_delay;        // s, cmp_clk edge to cmp
  real gate_tau;         // s, gate line time constant after a trim change
  real knee_v0;          // V, headroom of the sink at no current
  real knee_r;           // Ohm, headroom per ampere, bridge and sink
  real knee_sharpness;   // shape of the compliance knee
  real short_r;          // Ohm, N1 and N2 in series in the off state

  string names [PARAMS] = '{
      "mirror_gain", "trim_base", "trim_weight_0", "trim_weight_1", "trim_weight_2",
      "trim_weight_3", "trim_weight_4", "half_weight", "dac_weight_0", "dac_weight_1",
      "dac_weight_2", "dac_weight_3", "dac_weight_4", "dac_weight_5", "replica_ratio",
      "cmp_offset", "cmp_delay", "gate_tau", "knee_v0", "knee_r", "knee_sharpness",
      "short_r"};

  // Values are collected by name first, so that a missing or repeated name
  // stops the run before any value is used.
  task automatic read_params(input string path);
    integer file, count, line_number, index, found;
    string  line, name, extra;
    real    value;
    real    values [PARAMS];
    bit     seen [PARAMS];

    foreach (seen[k]) seen[k] = 1'b0;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "lewstim_channel: cannot open parameter file '%s'", path);
    line_number = 0;
    while ($fgets(line, file)) begin
      line_number++;
      name  = "";
      count = $sscanf(line, "%s %g %s", name, value, extra);
      if (count <= 0 || name.len() == 0 || name.substr(0, 0) == "#") continue;
      if (count != 2 || value != value || value - value != 0.0)
        $fatal(1, "lewstim_channel: %s:%0d: not 'name value': %s", path, line_number, line);
      found = -1;
      foreach (names[k]) if (names[k] == name) found = k;
      if (found < 0) $fatal(1, "lewstim_channel: %s:%0d: unknown parameter %s", path, line_number, name);
      if (seen[found]) $fatal(1, "lewstim_channel: %s:%0d: %s given twice", path, line_number, name);
      seen[found]   = 1'b1;
      values[found] = value;
    end
    $fclose(file);
    foreach (seen[k])
      if (!seen[k]) $fatal(1, "lewstim_channel: %s: parameter %s is missing", path, names[k]);

    index = 0;
    mirror_gain    = values[index++];
    trim_base      = values[index++];
    for (int k = 0; k < 5; k++) trim_weight[k] = values[index++];
    half_weight    = values[index++];
    for (int k = 0; k < 6; k++) dac_weight[k] = values[index++];
    replica_ratio  = values[index++];
    cmp_offset     = values[index++];
    cmp_delay      = values[index++];
    gate_tau       = values[index++];
    knee_v0        = values[index++];
    knee_r         = values[index++];
    knee_sharpness = values[index++];
    short_r        = values[index++];

    if (mirror_gain <= 0.0 || trim_base <= 0.0 || half_weight < 0.0 || replica_ratio <= 0.0
        || replica_ratio >= 1.0 || cmp_delay < 0.0 || gate_tau < 0.0 || knee_v0 < 0.0
        || knee_r < 0.0 || knee_sharpness <= 0.0 || short_r < 0.0)
      $fatal(1, "lewstim_channel: %s: a parameter is out of its range", path);
    foreach (trim_weight[k])
      if (trim_weight[k] <= 0.0) $fatal(1, "lewstim_channel: %s: trim_weight_%0d is not positive", path, k);
    foreach (dac_weight[k])
      if (dac_weight[k] <= 0.0) $fatal(1, "lewstim_channel: %s: dac_weight_%0d is not positive", path, k);
  endtask

  // ------------------------------------------------------------------------------
  // Equations
  // ------------------------------------------------------------------------------

  localparam logic [4:0] RESET_TRIM = 5'd16;

  // trim leg in unit currents
  function automatic real trim_leg(input logic [4:0] bits, input logic half_on);
    trim_leg = trim_base + (half_on ? half_weight : 0.0);
    for (int k = 0; k < 5; k++) if (bits[k]) trim_leg += trim_weight[k];
  endfunction

  // full scale that the gate line settles to
  function automatic real full_scale(input logic [4:0] bits, input logic half_on, input real bias);
    if (bias <= 0.0) return 0.0;
    full_scale = bias * mirror_gain * trim_leg(bits, half_on) / trim_leg(RESET_TRIM, 1'b0);
  endfunction

  // DAC current at a given full scale
  function automatic real dac_current(input logic [5:0] bits, input real scale);
    real units = 0.0;
    for (int k = 0; k < 6; k++) if (bits[k]) units += dac_weight[k];
    dac_current = scale * units / DAC_UNITS;
  endfunction

  // Share of the DAC current that the sink keeps at a given headroom: a
  // smooth minimum of 1 and the headroom over the knee, so that the sink
  // falls as a resistor below the knee.
  function automatic real knee(input real headroom, input real current);
    real x, k;
    if (current <= 0.0) return 1.0;
    x = headroom / (knee_v0 + knee_r * current);
    k = knee_sharpness;
    knee = -$ln($exp(-k * x) + $exp(-k)) / k;
    if (knee < 0.0) knee = 0.0;
  endfunction

  // Current through the load in phase A (drive 1) or B (drive -1), whose
  // own drop takes headroom from the sink. Bisection on [0, dac].
  function automatic real driven_current(input real dac, input real drive, input real cap_volts,
                                         input real supply, input real ohms);
    real low = 0.0, high = dac, middle;
    if (dac <= 0.0) return 0.0;
    if (knee(supply - drive * cap_volts - dac * ohms, dac) >= 1.0) return dac;
    for (int k = 0; k < 40; k++) begin
      middle = 0.5 * (low + high);
      if (middle < dac * knee(supply - drive * cap_volts - middle * ohms, dac)) low = middle;
      else high = middle;
    end
    driven_current = 0.5 * (low + high);
  endfunction

  // ------------------------------------------------------------------------------
  // State
  // ------------------------------------------------------------------------------

  typedef enum {FLOAT, PARK, PHASE_A, PHASE_B, SHORT} bridge_t;

  real     i_sink    = 0.0;   // A, sink current now
  real     i_replica = 0.0;   // A, replica current now
  real     i_gate    = 0.0;   // A, full scale that the gate line carries now
  real     v_cap     = 0.0;   // V, series capacitor, e1 side positive
  real     q_replica = 0.0;   // A ns, replica charge since the comparison node was released
  real     q_ref     = 0.0;   // A ns, reference charge over the same time
  real     t_window  = 0.0;   // ns, time since the node was released
  realtime t_last    = 0.0;
  logic    evolving  = 1'b0;
  real     step_ns   = STEP_NS;

  // Inputs as they were since the last event, for advance
  bridge_t    bridge    = FLOAT;
  real        fs_target = 0.0;
  real        iref_held = 0.0;
  real        vdd_held  = 0.0;
  real        r_held    = 0.0;
  real        c_held    = 0.0;
  logic [5:0] code_held = '0;
  logic       sink_held = 1'b0;
  logic       integrating = 1'b0;

  initial begin
    string path;
    cmp    = 1'b0;
    i_load = 0.0;
    if (!$value$plusargs("lewstim_params=%s", path))
      $fatal(1, "lewstim_channel: no parameter file, give +lewstim_params=FILE");
    read_params(path);
    update();
  end

  // Move every state from t_last to now with the inputs held since then.
  task automatic advance();
    real dt, tau, settle, remaining, step, drive, dac, current;
    dt = $realtime - t_last;
    t_last = $realtime;
    if (dt <= 0.0) return;

    // gate line, and the replica charge that it gives over the same time
    tau    = gate_tau * 1.0e9;
    settle = (tau > 0.0) ? $exp(-dt / tau) : 0.0;
    if (integrating) begin
      q_replica += replica_ratio * (fs_target * dt + (i_gate - fs_target) * tau * (1.0 - settle));
      q_ref     += iref_held * dt;
      t_window  += dt;
    end
    i_gate = fs_target + (i_gate - fs_target) * settle;

    // series capacitor, in steps of STEP_NS wherever the knee is reached
    if (c_held <= 0.0) return;
    if (bridge == SHORT && r_held + short_r > 0.0) v_cap *= $exp(-dt * 1.0e-9 / ((r_held + short_r) * c_held));
    else if (bridge == PHASE_A || bridge == PHASE_B) begin
      drive = (bridge == PHASE_A) ? 1.0 : -1.0;
      dac   = sink_held ? dac_current(code_held, i_gate) : 0.0;
      for (remaining = dt; remaining > 0.0; remaining -= step) begin
        current = driven_current(dac, drive, v_cap, vdd_held, r_held);
        step    = remaining;
        if (current < dac || driven_current(dac, drive, v_cap + drive * current * remaining * 1.0e-9 / c_held,
                                            vdd_held, r_held) < dac)
          step = (remaining < STEP_NS) ? remaining : STEP_NS;
        v_cap += step * 1.0e-9 / c_held * drive * current;
      end
    end
  endtask

  // Outputs, and the held inputs, from the present inputs and state.
  task automatic update();
    real dac, tau_short;
    case ({p1, p2, n1, n2})
      4'b1001:          bridge = PHASE_A;
      4'b0110:          bridge = PHASE_B;
      4'b1010, 4'b0101: bridge = PARK;
      4'b0011:          bridge = SHORT;
      default:          bridge = FLOAT;
    endcase
    fs_target   = full_scale(trim, half, ibias);
    iref_held   = iref;
    vdd_held    = vdd;
    r_held      = rload;
    c_held      = cload;
    code_held   = code;
    sink_held   = sink_en;
    integrating = cal_active && !cmp_rst;

    dac = sink_en ? dac_current(code, i_gate) : 0.0;
    case (bridge)
      PHASE_A: begin i_sink = driven_current(dac,  1.0, v_cap, vdd, rload); i_load =  i_sink; end
      PHASE_B: begin i_sink = driven_current(dac, -1.0, v_cap, vdd, rload); i_load = -i_sink; end
      PARK:    begin i_sink = dac * knee(vdd, dac); i_load = 0.0; end
      SHORT:   begin i_sink = 0.0; i_load = (rload + short_r > 0.0) ? -v_cap / (rload + short_r) : 0.0; end
      default: begin i_sink = 0.0; i_load = 0.0; end
    endcase

    // The replica's cascode shares the sink's gate, which the OTA clamps
    // while the sink is off.
    i_replica = (cal_active && sink_en) ? replica_ratio * i_gate : 0.0;

    // Refresh while anything moves: the gate line at half its time constant,
    // a driven load every millivolt on the capacitor (every STEP_NS near the
    // knee, at least once a microsecond), and a discharge at a fiftieth of
    // its time constant until under a microvolt.
    evolving = 1'b0;
    step_ns  = 1.0e12;
    if (i_gate - fs_target > SETTLED * fs_target || fs_target - i_gate > SETTLED * fs_target) begin
      evolving = 1'b1;
      step_ns  = longer(STEP_NS, gate_tau * 0.5e9);
    end
    if ((bridge == PHASE_A || bridge == PHASE_B) && i_load != 0.0 && cload > 0.0) begin
      evolving = 1'b1;
      if (i_sink < dac) step_ns = STEP_NS;
      else step_ns = shorter(step_ns, shorter(1.0e3, longer(STEP_NS, cload * 1.0e-3 / i_sink * 1.0e9)));
    end
    tau_short = (rload + short_r) * cload * 1.0e9;
    if (bridge == SHORT && tau_short > 0.0 && (v_cap > 1.0e-6 || v_cap < -1.0e-6)) begin
      evolving = 1'b1;
      step_ns  = shorter(step_ns, longer(STEP_NS, tau_short / 50.0));
    end
  endtask

  function automatic real longer(input real a, input real b);
    return (a > b) ? a : b;
  endfunction

  function automatic real shorter(input real a, input real b);
    return (a < b) ? a : b;
  endfunction

  // ------------------------------------------------------------------------------
  // Processes
  // ------------------------------------------------------------------------------

  always @(trim, half, code, sink_en, cal_active, cmp_rst, p1, p2, n1, n2, vdd, ibias, iref, rload, cload) begin
    advance();
    if (cmp_rst) begin
      q_replica = 0.0;
      q_ref     = 0.0;
      t_window  = 0.0;
    end
    update();
  end

  always begin
    wait (evolving);
    #(step_ns);
    advance();
    update();
  end

  // The latch decides on the mean replica current over the integration, and
  // cmp stays high (keep the trial bit) while that is below the reference
  // plus the offset. A disabled comparator reads low.
  always @(posedge cmp_clk) begin
    logic decision;
    advance();
    if (t_window > 0.0) decision = (q_replica / t_window < q_ref / t_window + cmp_offset);
    else                decision = (i_replica < iref + cmp_offset);
    if (cal_active) cmp <= #(cmp_delay * 1.0e9) decision;
  end

  always @(negedge cal_active) cmp <= 1'b0;

endmodule
