// ------------------------------------------------------------------------------
// lewstim_ctrl_tb.sv    Controller testbench around the channel model
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module lewstim_ctrl_tb;

  // ------------------------------------------------------------------------------
  // Bench constants
  // ------------------------------------------------------------------------------

  localparam real TCLK      = 1000.0;   // ns, 1 MHz
  localparam real VDD       = 3.3;      // V
  localparam real IBIAS     = 10.0e-6;  // A, nominal bias
  localparam real IREF      = 63.0e-6;  // A, calibration reference
  localparam real RLOAD     = 1.0e3;    // Ohm, electrode series resistance
  localparam real CLOAD     = 1.0e-6;   // F, electrode series capacitance
  localparam real ULSB      = 16.0e-6;  // A, DAC step
  localparam real DECIDE    = 5.0e-9;   // A, band around iref where either decision is right
  localparam real PROBE     = 20_000.0; // ns, settling of the probe channel after a change
  localparam int  CAL_LIMIT = 40;       // cycles, reset release to cal_done
  localparam int  HOLD      = 2;        // cycles, trim change to release of the comparison node
  localparam int  QUIET     = 20;       // cycles watched after an ignored request
  localparam int  TIMEOUT   = 600;      // cycles, longest pulse is 522 in HV mode
  localparam int  ENTRY     = 5;        // cycles, park1 before phase A
  localparam int  BYPASS    = 1;        // cycles, bypass off before the pump starts
  localparam int  WARMUP    = 1;        // cycles, pump start to park1
  localparam int  DRAIN     = 1;        // cycles, pump off to hv_en off
  localparam int  RELEASE   = 1;        // cycles, hv_en off to the end of busy

  // bridge states
  localparam int OFF   = 0;
  localparam int PARK1 = 1;
  localparam int A     = 2;
  localparam int PARK2 = 3;
  localparam int B     = 4;
  localparam int BAD   = 5;

  // controller states, in the order of the RTL's state_t
  localparam int S_OFF        = 0;
  localparam int S_SETTLE     = 1;
  localparam int S_HOLD       = 2;
  localparam int S_INTEGRATE  = 3;
  localparam int S_STROBE     = 4;
  localparam int S_ENTRY      = 5;
  localparam int S_PHASE_A    = 6;
  localparam int S_SWAP       = 7;
  localparam int S_PHASE_B    = 8;
  localparam int S_TAIL       = 9;
  localparam int S_HV_BYPASS  = 10;
  localparam int S_HV_WARMUP  = 11;
  localparam int S_HV_DRAIN   = 12;
  localparam int S_HV_RELEASE = 13;

  // supply modes, from hv_en, byp and pump_en
  localparam int NORMAL     = 0;
  localparam int BYPASS_OFF = 1;
  localparam int PUMPING    = 2;
  localparam int DRAINING   = 3;
  localparam int MIXED      = 4;
  localparam int RELEASING  = 5;

  // ------------------------------------------------------------------------------
  // Controller and channel
  // ------------------------------------------------------------------------------

  logic       clk   = 1'b0;
  logic       rst_n = 1'b0;
  logic       pulse = 1'b0;
  logic [7:0] width = 8'd0;
  logic [5:0] amp   = 6'd0;
  logic       hv    = 1'b0;
  logic       cmp;

  logic [4:0] trim;
  logic       half, cal_active, cmp_rst, cmp_clk;
  logic [5:0] code;
  logic       sink_en, p1, p2, n1, n2, dis, cal_done, busy;
  logic       hv_en, byp, pump_en;

  real ibias  = IBIAS;
  real i_load;

  lewstim_ctrl dut (
      .clk        (clk),
      .rst_n      (rst_n),
      .pulse      (pulse),
      .width      (width),
      .amp        (amp),
      .cmp        (cmp),
      .hv         (hv),
      .trim       (trim),
      .half       (half),
      .cal_active (cal_active),
      .cmp_rst    (cmp_rst),
      .cmp_clk    (cmp_clk),
      .code       (code),
      .sink_en    (sink_en),
      .p1         (p1),
      .p2         (p2),
      .n1         (n1),
      .n2         (n2),
      .dis        (dis),
      .cal_done   (cal_done),
      .busy       (busy),
      .hv_en      (hv_en),
      .byp        (byp),
      .pump_en    (pump_en)
  );

  lewstim_channel chan (
      .trim       (trim),
      .half       (half),
      .code       (code),
      .sink_en    (sink_en),
      .cal_active (cal_active),
      .cmp_rst    (cmp_rst),
      .cmp_clk    (cmp_clk),
      .p1         (p1),
      .p2         (p2),
      .n1         (n1),
      .n2         (n2),
      .dis        (dis),
      .cmp        (cmp),
      .vdd        (VDD),
      .ibias      (ibias),
      .iref       (IREF),
      .rload      (RLOAD),
      .cload      (CLOAD),
      .i_load     (i_load)
  );

  always #(TCLK / 2) clk = ~clk;

  // ------------------------------------------------------------------------------
  // Probe channel
  // ------------------------------------------------------------------------------

  // A second model instance held in the calibration state measures the
  // replica current at any trim code and bias, for the residue checks.
  logic [4:0] probe_trim = 5'd16;
  logic       probe_half = 1'b0;
  logic       probe_cmp;
  real        probe_load;

  lewstim_channel probe (
      .trim       (probe_trim),
      .half       (probe_half),
      .code       (6'd63),
      .sink_en    (1'b1),
      .cal_active (1'b1),
      .cmp_rst    (1'b1),
      .cmp_clk    (1'b0),
      .p1         (1'b1),
      .p2         (1'b0),
      .n1         (1'b1),
      .n2         (1'b0),
      .dis        (1'b0),
      .cmp        (probe_cmp),
      .vdd        (VDD),
      .ibias      (ibias),
      .iref       (IREF),
      .rload      (RLOAD),
      .cload      (CLOAD),
      .i_load     (probe_load)
  );

  task automatic replica_at(input logic [4:0] trim_code, input logic half_unit, output real current);
    probe_trim = trim_code;
    probe_half = half_unit;
    #(PROBE);
    current = probe.i_replica;
  endtask

  // ------------------------------------------------------------------------------
  // Bookkeeping
  // ------------------------------------------------------------------------------

  int  failures      = 0;
  int  calibrations  = 0;
  int  cal_worst     = 0;
  real residue_worst = 0.0;
  int  pulses_run    = 0;
  int  hv_pulses_run = 0;
  int  resets        = 0;
  bit  armed         = 1'b0;

  initial $timeformat(-9, 0, " ns", 0);

  task automatic fail(input string message);
    failures++;
    $display("FAIL  %t  %s", $realtime, message);
  endtask

  function automatic int bridge();
    case ({p1, p2, n1, n2, dis, sink_en})
      6'b0011_10: return OFF;
      6'b1010_01: return PARK1;
      6'b1001_01: return A;
      6'b0101_01: return PARK2;
      6'b0110_01: return B;
      default:    return BAD;
    endcase
  endfunction

  function automatic string name(input int state);
    case (state)
      OFF:     return "off";
      PARK1:   return "park1";
      A:       return "A";
      PARK2:   return "park2";
      B:       return "B";
      default: return "illegal";
    endcase
  endfunction

  function automatic int mode();
    case ({hv_en, byp, pump_en})
      3'b010:  return NORMAL;
      3'b000:  return BYPASS_OFF;
      3'b101:  return PUMPING;
      3'b110:  return DRAINING;
      default: return MIXED;
    endcase
  endfunction

  function automatic string mode_name(input int value);
    case (value)
      NORMAL:     return "normal";
      BYPASS_OFF: return "bypass off";
      PUMPING:    return "pumping";
      DRAINING:   return "draining";
      RELEASING:  return "releasing";
      default:    return "mixed";
    endcase
  endfunction

  // ------------------------------------------------------------------------------
  // Comparison timing
  // ------------------------------------------------------------------------------

  real t_trim    = 0.0;
  real t_release = 0.0;

  always @(trim) t_trim = $realtime;

  // cmp_rst also falls at cal_done, where cal_active drops with it
  always @(negedge cmp_rst) begin
    t_release = $realtime;
    #0.001;
    if (armed && cal_active && $realtime - t_trim < HOLD * TCLK - 1.0)
      fail($sformatf("comparison node released less than %0d cycles after a trim change", HOLD));
  end

  always @(posedge cmp_clk) begin
    if (cmp_rst !== 1'b0) fail("strobe while the comparison node is held");
    if ($realtime - t_release < TCLK - 1.0) fail("strobe less than one cycle after release");
    if (half !== 1'b0) fail("half unit on during the search");
    if (cal_active !== 1'b1 || code !== 6'd63 || bridge() != PARK1)
      fail("strobe outside full-scale park1 calibration");
  end

  // Each decision is read at the edge that ends the strobe and must agree
  // with the replica current that the channel integrated.
  always @(posedge clk)
    if (armed && rst_n === 1'b1 && dut.state == S_STROBE && dut.count == 8'd0) begin
      if (cmp !== 1'b0 && cmp !== 1'b1)
        fail("comparator decision unknown when read");
      else if (chan.i_replica < IREF - DECIDE && cmp !== 1'b1)
        fail($sformatf("decision low with the replica %0.3f uA below the reference at trim %0d",
                       chan.i_replica * 1e6, trim));
      else if (chan.i_replica > IREF + DECIDE && cmp !== 1'b0)
        fail($sformatf("decision high with the replica %0.3f uA above the reference at trim %0d",
                       chan.i_replica * 1e6, trim));
    end

  // ------------------------------------------------------------------------------
  // Search path
  // ------------------------------------------------------------------------------

  // Every trim change keeps or clears the trial bit and sets the next one in
  // the same step, so the trim DAC never visits a code off the search path.
  // Reset assertion changes trim while rst_n is already low.
  logic [4:0] path_trim  = 5'd16;
  logic [4:0] path_trial = 5'b10000;

  always @(negedge rst_n) begin
    path_trim  = 5'd16;
    path_trial = 5'b10000;
  end

  always @(trim)
    if (armed && rst_n === 1'b1) begin
      if (trim !== (path_trim | (path_trial >> 1)) &&
          trim !== ((path_trim & ~path_trial) | (path_trial >> 1)))
        fail($sformatf("trim %0d off the search path after %0d with trial bit %b",
                       trim, path_trim, path_trial));
      path_trim  = trim;
      path_trial = path_trial >> 1;
    end

  // ------------------------------------------------------------------------------
  // Bridge interlocks
  // ------------------------------------------------------------------------------

  always @(p1 or p2 or n1 or n2 or dis or sink_en or rst_n)
    if (armed) begin
      #0.001;
      if (p1 & n1 & n2) fail("p1 with n1 and n2");
      if (p2 & n1 & n2) fail("p2 with n1 and n2");
      if ((p1 | p2) & dis) fail("high side on with discharge");
      if (dis && bridge() != OFF) fail("discharge outside off");
      if (bridge() == BAD) fail($sformatf("illegal bridge state %b", {p1, p2, n1, n2, dis, sink_en}));
    end

  always @(negedge clk)
    if (armed && cal_done) begin
      if (cal_active | cmp_rst | cmp_clk) fail("comparator request after cal_done");
      if (half !== 1'b1) fail("half unit off after cal_done");
      if (busy !== (bridge() != OFF || mode() != NORMAL || dut.state == S_HV_RELEASE))
        fail("busy does not match the bridge and mode");
    end

  // ------------------------------------------------------------------------------
  // Supply mode
  // ------------------------------------------------------------------------------

  // The mode outputs may only step normal, bypass off, pumping, draining and
  // back to normal, or jump to normal while reset is asserted. A skew between
  // two of them shows as a mixed state or a skipped step. The bridge may
  // only conduct in normal mode or with the pump running.
  int  mode_last = NORMAL;
  real t_bridge  = 0.0;

  always @(p1 or p2 or n1 or n2 or dis or sink_en) t_bridge = $realtime;

  // Every step is taken with the bridge off and the sink disabled, and the
  // pump stops on the very edge that turns the bridge off.
  always @(hv_en or byp or pump_en or rst_n)
    if (armed) begin
      #0.001;
      if (mode() == MIXED)
        fail($sformatf("mode outputs hv_en byp pump_en at %b", {hv_en, byp, pump_en}));
      else if (mode() != mode_last) begin
        if (!((mode_last == NORMAL && mode() == BYPASS_OFF) || (mode_last == BYPASS_OFF && mode() == PUMPING) ||
              (mode_last == PUMPING && mode() == DRAINING) || (mode_last == DRAINING && mode() == NORMAL) ||
              (rst_n !== 1'b1 && mode() == NORMAL)))
          fail($sformatf("mode step from %s to %s", mode_name(mode_last), mode_name(mode())));
        if (rst_n === 1'b1 && bridge() != OFF)
          fail($sformatf("mode step from %s to %s with the bridge in %s",
                         mode_name(mode_last), mode_name(mode()), name(bridge())));
        if (rst_n === 1'b1 && mode_last == PUMPING && mode() == DRAINING && $realtime - t_bridge > 0.01)
          fail($sformatf("pump stopped %0.3f ns after the bridge turned off", $realtime - t_bridge - 0.001));
        mode_last = mode();
      end
    end

  // In an HV pulse the pump runs in every bridge state but off, since park
  // draws the sink's current from vhv.
  always @(p1 or p2 or n1 or n2 or dis or sink_en or pump_en)
    if (armed && rst_n === 1'b1) begin
      #0.001;
      if (dut.hv_held && bridge() != OFF && pump_en !== 1'b1)
        fail($sformatf("pump_en low in %s of an HV pulse", name(bridge())));
      if (dut.hv_held && bridge() == OFF && pump_en === 1'b1 && busy === 1'b1 && mode() == PUMPING &&
          dut.state != S_HV_WARMUP)
        fail("pump_en high with the bridge off outside the warm-up");
    end

  always @(negedge clk)
    if (armed) begin
      if (bridge() != OFF && mode() != NORMAL && mode() != PUMPING)
        fail($sformatf("bridge in %s while %s", name(bridge()), mode_name(mode())));
      if ((cal_active || !cal_done) && mode() != NORMAL)
        fail($sformatf("calibration while %s", mode_name(mode())));
    end

  // Requests counted by the state that saw them, so a case can check that
  // its request landed where it meant it to.
  int requests_in[0:15];

  initial foreach (requests_in[i]) requests_in[i] = 0;

  always @(posedge clk)
    if (armed && rst_n === 1'b1 && dut.request === 1'b1) requests_in[dut.state]++;

  // dis falls only when the bridge leaves off for park1
  real t_request = 0.0;
  real t_park1   = 0.0;

  always @(negedge dis) t_park1 = $realtime;

  // ------------------------------------------------------------------------------
  // Calibration
  // ------------------------------------------------------------------------------

  real rep_reset;  // replica current at trim 16, half off, nominal bias

  // Bias that puts the SAR target at a trim code of target, counted in steps
  // from trim 0, with the trim leg at 50 + trim units.
  function automatic real bias_for(input real target);
    return IBIAS * (IREF / rep_reset) * 66.0 / (50.0 + target);
  endfunction

  task automatic reset_pulse();
    @(negedge clk);
    rst_n = 1'b0;
    repeat (3) @(negedge clk);
    #(TCLK / 4) rst_n = 1'b1;
    armed = 1'b1;
  endtask

  // Reset, release off the clock edge and wait for cal_done. With early set,
  // a request is made mid-calibration, short or, with hold set, kept high
  // past cal_done.
  task automatic calibrate(input real bias, input bit early, input bit hold);
    int cycles;

    ibias = bias;
    reset_pulse();

    cycles = 0;
    while (cal_done !== 1'b1 && cycles < TIMEOUT) begin
      @(posedge clk);
      cycles++;
      if (early && cycles == 20) pulse = 1'b1;
      if (early && !hold && cycles == 23) pulse = 1'b0;
      if (busy !== 1'b0) fail("busy during calibration");
      if (mode() != NORMAL) fail($sformatf("calibration while %s", mode_name(mode())));
      #1;
    end
    calibrations++;
    if (cycles > cal_worst) cal_worst = cycles;
    if (cycles > CAL_LIMIT) fail($sformatf("cal_done after %0d cycles", cycles));
    if (half !== 1'b1 || $isunknown(trim)) fail("trim or half unknown at cal_done");

    if (early) begin
      expect_quiet("request made during calibration");
      pulse = 1'b0;
      expect_quiet("request released after calibration");
    end else begin
      @(negedge clk);
      if (bridge() != OFF || code !== 6'd0 || mode() != NORMAL) fail("bridge not off or not in normal mode after calibration");
    end
  endtask

  // The SAR must end on the largest code whose replica current does not
  // exceed the reference, or on a rail, and the half unit must then leave
  // the replica within half a step of the reference.
  task automatic check_result(input real bias);
    real below, above, centred, step, residue;
    logic [4:0] result;

    result = trim;
    replica_at(result, 1'b0, below);
    replica_at(result, 1'b1, centred);
    // Past the upper rail the next code is one step beyond trim 31.
    if (result != 5'd31) begin
      replica_at(result + 5'd1, 1'b0, above);
      step = above - below;
    end else begin
      replica_at(5'd30, 1'b0, step);
      step  = below - step;
      above = below + step;
    end

    if (below > IREF + DECIDE && result != 5'd0)
      fail($sformatf("trim %0d at %0.3f uA bias: replica %0.3f uA above the reference",
                     result, bias * 1e6, below * 1e6));
    if (above < IREF - DECIDE && result != 5'd31)
      fail($sformatf("trim %0d at %0.3f uA bias: the next code's replica %0.3f uA is still below the reference",
                     result, bias * 1e6, above * 1e6));

    if (below <= IREF + DECIDE && above >= IREF - DECIDE) begin
      residue = (centred - IREF) / step;
      if (residue > 0.5 + 1e-6 || residue < -0.5 - 1e-6)
        fail($sformatf("residue %0.3f step at %0.3f uA bias, trim %0d", residue, bias * 1e6, result));
      if (residue < 0.0) residue = -residue;
      if (residue > residue_worst) residue_worst = residue;
    end
  endtask

  // ------------------------------------------------------------------------------
  // Pulses
  // ------------------------------------------------------------------------------

  // Raise pulse off the clock edge and drop it three cycles later.
  task automatic request(input logic [5:0] amplitude, input logic [7:0] cycles);
    amp   = amplitude;
    width = cycles;
    @(negedge clk);
    #(0.137 * TCLK) pulse = 1'b1;
    t_request = $realtime;
    pulse <= #(3.0 * TCLK) 1'b0;
  endtask

  // Raise pulse for three cycles as soon as the controller is in state.
  task automatic request_in(input int state, input string label);
    int seen, waited;
    seen = requests_in[state];
    waited = 0;
    while (dut.state != state && waited < TIMEOUT) begin
      @(negedge clk);
      waited++;
    end
    #(0.137 * TCLK) pulse = 1'b1;
    repeat (3) @(negedge clk);
    pulse = 1'b0;
    repeat (2) @(negedge clk);
    if (requests_in[state] == seen) fail($sformatf("no request reached the controller in %s", label));
  endtask

  // Cycle of an HV pulse in which a state begins, counted from the cycle
  // after the accepting edge.
  function automatic int hv_cycle(input int state, input int cycles);
    case (state)
      S_HV_BYPASS:  return 0;
      S_HV_WARMUP:  return BYPASS;
      S_ENTRY:      return BYPASS + WARMUP;
      S_HV_DRAIN:   return BYPASS + WARMUP + ENTRY + 2 * cycles + 3;
      S_HV_RELEASE: return BYPASS + WARMUP + ENTRY + 2 * cycles + 3 + DRAIN;
      default:      return BYPASS + WARMUP + ENTRY + 2 * cycles + 3 + DRAIN + RELEASE;
    endcase
  endfunction

  // An HV request one cycle long, then one-cycle requests timed to reach the
  // controller in cycles first and second of the pulse (none if negative). A
  // request that rises after the negative edge in cycle c - 2 is read at the
  // edge that ends cycle c. With normal_last the last request asks for a
  // normal pulse, and its rise time goes to t_next.
  real t_next = 0.0;

  task automatic hv_requests(input logic [5:0] amplitude, input logic [7:0] cycles,
                             input int first, input int second, input bit normal_last);
    real start;
    amp   = amplitude;
    width = cycles;
    hv    = 1'b1;
    @(negedge clk);
    #(0.137 * TCLK) pulse = 1'b1;
    start     = $realtime;
    t_request = start;
    #(TCLK) pulse = 1'b0;
    if (first >= 0) begin
      #(start + (first + 1) * TCLK - $realtime);
      if (normal_last && second < 0) hv = 1'b0;
      pulse  = 1'b1;
      t_next = $realtime;
      #(TCLK) pulse = 1'b0;
    end
    if (second >= 0) begin
      #(start + (second + 1) * TCLK - $realtime);
      if (normal_last) hv = 1'b0;
      pulse  = 1'b1;
      t_next = $realtime;
      #(TCLK) pulse = 1'b0;
    end
  endtask

  task automatic expect_quiet(input string reason);
    repeat (QUIET) begin
      @(negedge clk);
      if (bridge() != OFF || busy !== 1'b0 || code !== 6'd0 || mode() != NORMAL) begin
        fail($sformatf("bridge or mode left off after %s", reason));
        return;
      end
    end
  endtask

  // Load current sampled mid-cycle: the sink's current in A, its negative in
  // B, none in park1 and park2, and the sink near amp steps of 16 uA.
  task automatic check_load(input int state, input logic [5:0] amplitude);
    real expected;
    expected = (state == A) ? chan.i_sink : (state == B) ? -chan.i_sink : 0.0;
    if (i_load - expected > 0.01 * chan.i_sink + 1e-9 || expected - i_load > 0.01 * chan.i_sink + 1e-9)
      fail($sformatf("load current %0.3f uA in %s, expected %0.3f uA",
                     i_load * 1e6, name(state), expected * 1e6));
    if (chan.i_sink - amplitude * ULSB > 0.025 * amplitude * ULSB + 0.1 * ULSB ||
        amplitude * ULSB - chan.i_sink > 0.025 * amplitude * ULSB + 0.1 * ULSB)
      fail($sformatf("sink current %0.3f uA at amp %0d", chan.i_sink * 1e6, amplitude));
  endtask

  // The mode of a cycle, with the release after an HV exit (normal outputs,
  // bridge off, still busy) told apart from normal mode.
  function automatic int stage();
    return (mode() == NORMAL && bridge() == OFF && busy === 1'b1) ? RELEASING : mode();
  endfunction

  // Record the bridge and the mode as runs sampled mid-cycle. A normal pulse
  // is park1 5, A width, park2 1, B width, park1 2; an HV pulse wraps it in
  // bypass off BYPASS and pumping WARMUP with the bridge off, pumping through
  // the pulse, then draining DRAIN and releasing RELEASE with the bridge off.
  task automatic expect_pulse(input logic [5:0] amplitude, input int cycles, input bit boosted = 1'b0);
    int  state_run[0:15];
    int  mode_run[0:15];
    int  length_run[0:15];
    int  want_state[0:15];
    int  want_mode[0:15];
    int  want_length[0:15];
    int  runs, wanted, waited, state, now;
    bit  wrong;
    real charge, latency;

    wanted = 0;
    if (boosted) begin
      want_state[0] = OFF;   want_mode[0] = BYPASS_OFF; want_length[0] = BYPASS;
      want_state[1] = OFF;   want_mode[1] = PUMPING;    want_length[1] = WARMUP;
      wanted = 2;
    end
    want_state[wanted+0] = PARK1; want_length[wanted+0] = ENTRY;
    want_state[wanted+1] = A;     want_length[wanted+1] = cycles;
    want_state[wanted+2] = PARK2; want_length[wanted+2] = 1;
    want_state[wanted+3] = B;     want_length[wanted+3] = cycles;
    want_state[wanted+4] = PARK1; want_length[wanted+4] = 2;
    for (int i = wanted; i < wanted + 5; i++) want_mode[i] = boosted ? PUMPING : NORMAL;
    wanted += 5;
    if (boosted) begin
      want_state[wanted]   = OFF; want_mode[wanted]   = DRAINING;  want_length[wanted]   = DRAIN;
      want_state[wanted+1] = OFF; want_mode[wanted+1] = RELEASING; want_length[wanted+1] = RELEASE;
      wanted += 2;
    end

    waited = 0;
    while (bridge() == OFF && mode() == NORMAL && waited < 12) begin
      @(negedge clk);
      waited++;
    end
    if (bridge() == OFF && mode() == NORMAL) begin
      fail($sformatf("width %0d pulse never started", cycles));
      return;
    end

    runs   = 0;
    charge = 0.0;
    while ((bridge() != OFF || stage() != NORMAL) && waited < TIMEOUT) begin
      state = bridge();
      now   = stage();
      if (state != OFF && code !== amplitude)
        fail($sformatf("code %0d in %s, expected %0d", code, name(state), amplitude));
      if (state == OFF && code !== 6'd0)
        fail($sformatf("code %0d with the bridge off while %s", code, mode_name(now)));
      if (busy !== 1'b1) fail($sformatf("busy low in %s while %s", name(state), mode_name(now)));
      // Off shorts the electrode, so charge counts from park1 to park1 only.
      if (state != OFF) begin
        check_load(state, amplitude);
        charge += i_load * TCLK * 1e-9;
      end
      if (runs > 0 && state_run[runs-1] == state && mode_run[runs-1] == now) length_run[runs-1]++;
      else if (runs < 16) begin
        state_run[runs]  = state;
        mode_run[runs]   = now;
        length_run[runs] = 1;
        runs++;
      end
      @(negedge clk);
      waited++;
    end
    pulses_run++;
    if (boosted) hv_pulses_run++;

    wrong = (runs != wanted);
    for (int i = 0; i < runs && i < wanted; i++)
      if (state_run[i] != want_state[i] || mode_run[i] != want_mode[i] || length_run[i] != want_length[i])
        wrong = 1'b1;
    if (wrong) begin
      if (boosted) fail($sformatf("HV width %0d pulse: wrong order or length", cycles));
      else         fail($sformatf("normal width %0d pulse: wrong order or length", cycles));
      for (int i = 0; i < runs && i < 16; i++)
        $display("        %-7s %-10s %0d", name(state_run[i]), mode_name(mode_run[i]), length_run[i]);
      return;
    end

    // pulse rises 0.137 cycles after a negative edge: two synchroniser
    // edges, then the accepting edge
    latency = (2.5 - 0.137 + (boosted ? BYPASS + WARMUP : 0)) * TCLK;
    if (t_park1 - t_request > latency + 1.0 || t_park1 - t_request < latency - 1.0)
      fail($sformatf("park1 %0.1f cycles after the request, expected %0.1f",
                     (t_park1 - t_request) / TCLK, latency / TCLK));
    if (busy !== 1'b0 || code !== 6'd0) fail("busy or code left on after the pulse");
    if (charge > 1e-12 || charge < -1e-12)
      fail($sformatf("net charge %0.3f pC after a width %0d pulse", charge * 1e12, cycles));
  endtask

  // ------------------------------------------------------------------------------
  // Reset
  // ------------------------------------------------------------------------------

  task automatic wait_state(input int state, input int extra);
    int waited;
    waited = 0;
    while (bridge() != state && waited < TIMEOUT) begin
      @(negedge clk);
      waited++;
    end
    repeat (extra) @(negedge clk);
  endtask

  // Last change of hv_en, byp and pump_en. Outputs change on clock edges,
  // and reset is asserted 0.41 cycles after one.
  real t_reset = 0.0;
  real t_mode[0:2];

  initial foreach (t_mode[i]) t_mode[i] = 0.0;

  always @(hv_en)   t_mode[0] = $realtime;
  always @(byp)     t_mode[1] = $realtime;
  always @(pump_en) t_mode[2] = $realtime;

  // Reset asserted off the clock edge must reach the reset outputs at once,
  // hold them while rst_n is low, and end in a new calibration.
  task automatic reset_in(input int state, input string label);
    int waited;
    waited = 0;
    while (dut.state != state && waited < TIMEOUT) begin
      @(negedge clk);
      waited++;
    end
    if (dut.state != state) begin
      fail($sformatf("state %s never reached", label));
      return;
    end

    #(0.41 * TCLK) rst_n = 1'b0;
    t_reset = $realtime;
    #1;
    resets++;
    if (bridge() != OFF || code !== 6'd0 || busy !== 1'b0 || cal_done !== 1'b0 ||
        trim !== 5'd16 || half !== 1'b0 || cal_active !== 1'b0 || cmp_rst !== 1'b0 ||
        cmp_clk !== 1'b0)
      fail($sformatf("outputs not in the reset state after reset in %s", label));
    if (mode() != NORMAL)
      fail($sformatf("%s, not normal mode, after reset in %s", mode_name(mode()), label));
    foreach (t_mode[i])
      if (t_mode[i] > t_reset - 0.5 * TCLK && t_mode[i] != t_reset)
        fail($sformatf("mode output %0d changed %0.3f ns after reset in %s", i, t_mode[i] - t_reset, label));
    repeat (2) begin
      @(negedge clk);
      if (bridge() != OFF || cal_done !== 1'b0 || mode() != NORMAL)
        fail($sformatf("reset state left while reset is held, %s", label));
    end
    calibrate(IBIAS, 1'b0, 1'b0);
  endtask

  // ------------------------------------------------------------------------------
  // Test sequence
  // ------------------------------------------------------------------------------

  initial begin
    replica_at(5'd16, 1'b0, rep_reset);

    // Every SAR target from below trim 0 to above trim 31 in quarter steps,
    // which sweeps the untrimmed error over the whole trim range and past
    // both rails.
    for (int i = -8; i <= 134; i++) begin
      calibrate(bias_for(0.25 * i + 0.125), 1'b0, 1'b0);
      check_result(ibias);
      if (0.25 * i + 0.125 < 0.0 && trim !== 5'd0)
        fail($sformatf("trim %0d, not at the lower rail, at target %0.3f", trim, 0.25 * i + 0.125));
      if (0.25 * i + 0.125 > 32.0 && trim !== 5'd31)
        fail($sformatf("trim %0d, not at the upper rail, at target %0.3f", trim, 0.25 * i + 0.125));
    end

    // requests before cal_done, short and held past it
    amp   = 6'd63;
    width = 8'd10;
    calibrate(IBIAS, 1'b1, 1'b0);
    calibrate(IBIAS, 1'b1, 1'b1);

    // amp and width at their ends
    request(6'd63, 8'd1);
    expect_pulse(6'd63, 1);
    request(6'd1, 8'd255);
    expect_pulse(6'd1, 255);
    request(6'd1, 8'd1);
    expect_pulse(6'd1, 1);
    request(6'd63, 8'd255);
    expect_pulse(6'd63, 255);
    request(6'd21, 8'd50);
    expect_pulse(6'd21, 50);

    // amp and width latched at the start
    request(6'd40, 8'd50);
    amp   <= #(12.0 * TCLK) 6'd5;
    width <= #(12.0 * TCLK) 8'd3;
    expect_pulse(6'd40, 50);

    // requests during a pulse
    request(6'd33, 8'd50);
    pulse <= #(20.0 * TCLK) 1'b1;
    pulse <= #(24.0 * TCLK) 1'b0;
    pulse <= #(60.0 * TCLK) 1'b1;
    pulse <= #(63.0 * TCLK) 1'b0;
    pulse <= #(95.0 * TCLK) 1'b1;
    pulse <= #(99.0 * TCLK) 1'b0;
    pulse <= #(104.0 * TCLK) 1'b1;
    pulse <= #(130.0 * TCLK) 1'b0;
    expect_pulse(6'd33, 50);
    expect_quiet("requests during a pulse");

    // amp 0 and width 0
    request(6'd0, 8'd50);
    expect_quiet("a request with amp 0");
    request(6'd63, 8'd0);
    expect_quiet("a request with width 0");

    // HV pulses, widths at their ends, and normal pulses between them
    hv = 1'b1;
    request(6'd63, 8'd20);
    expect_pulse(6'd63, 20, 1'b1);
    request(6'd1, 8'd1);
    expect_pulse(6'd1, 1, 1'b1);
    request(6'd63, 8'd255);
    expect_pulse(6'd63, 255, 1'b1);
    hv = 1'b0;
    request(6'd21, 8'd10);
    expect_pulse(6'd21, 10);
    hv = 1'b1;
    request(6'd21, 8'd10);
    expect_pulse(6'd21, 10, 1'b1);

    // hv changed during warm-up and during phase A, and read at the next request
    request(6'd40, 8'd30);
    hv <= #(3.8 * TCLK) 1'b0;
    expect_pulse(6'd40, 30, 1'b1);
    request(6'd40, 8'd30);
    expect_pulse(6'd40, 30);
    hv = 1'b1;
    request(6'd40, 8'd30);
    hv <= #(25.0 * TCLK) 1'b0;
    expect_pulse(6'd40, 30, 1'b1);
    request(6'd40, 8'd30);
    hv <= #(20.0 * TCLK) 1'b1;
    expect_pulse(6'd40, 30);
    request(6'd40, 8'd30);
    expect_pulse(6'd40, 30, 1'b1);

    // requests during warm-up, drain, park1 entry and release, which the
    // pulse ignores; the bypass cycle is too short for a second request
    begin
      int seen[0:15];
      foreach (seen[i]) seen[i] = requests_in[i];
      fork
        expect_pulse(6'd33, 20, 1'b1);
        hv_requests(6'd33, 8'd20, hv_cycle(S_HV_WARMUP, 20), hv_cycle(S_HV_DRAIN, 20), 1'b0);
      join
      expect_quiet("requests during HV warm-up and drain");
      fork
        expect_pulse(6'd33, 20, 1'b1);
        hv_requests(6'd33, 8'd20, hv_cycle(S_ENTRY, 20), hv_cycle(S_HV_RELEASE, 20), 1'b0);
      join
      expect_quiet("requests during HV park1 entry and release");
      if (requests_in[S_HV_WARMUP] == seen[S_HV_WARMUP]) fail("no request reached the controller in warm-up");
      if (requests_in[S_HV_DRAIN] == seen[S_HV_DRAIN]) fail("no request reached the controller in drain");
      if (requests_in[S_ENTRY] == seen[S_ENTRY]) fail("no request reached the controller in HV park1 entry");
      if (requests_in[S_HV_RELEASE] == seen[S_HV_RELEASE]) fail("no request reached the controller in release");
    end

    // a normal pulse requested to arrive on the first edge after the release,
    // and an HV pulse right after a normal one
    fork
      expect_pulse(6'd63, 10, 1'b1);
      hv_requests(6'd63, 8'd10, hv_cycle(S_OFF, 10), -1, 1'b1);
    join
    t_request = t_next;
    expect_pulse(6'd63, 10);
    hv = 1'b1;
    request(6'd63, 8'd10);
    expect_pulse(6'd63, 10, 1'b1);

    // requests during the pulse itself
    request(6'd33, 8'd20);
    fork
      expect_pulse(6'd33, 20, 1'b1);
      request_in(S_PHASE_B, "phase B");
    join
    expect_quiet("requests during an HV pulse");

    // amp 0 and width 0 in HV mode
    request(6'd0, 8'd50);
    expect_quiet("an HV request with amp 0");
    request(6'd63, 8'd0);
    expect_quiet("an HV request with width 0");
    hv = 1'b0;

    // reset in every state
    reset_in(S_OFF, "off");
    ibias = IBIAS;
    reset_pulse();
    reset_in(S_SETTLE, "calibration settling");
    reset_pulse();
    reset_in(S_HOLD, "SAR hold");
    reset_pulse();
    reset_in(S_INTEGRATE, "SAR integration");
    reset_pulse();
    reset_in(S_STROBE, "SAR strobe");
    request(6'd63, 8'd20);
    reset_in(S_ENTRY, "park1 entry");
    request(6'd63, 8'd20);
    reset_in(S_PHASE_A, "phase A");
    request(6'd63, 8'd20);
    reset_in(S_SWAP, "park2");
    request(6'd63, 8'd20);
    reset_in(S_PHASE_B, "phase B");
    request(6'd63, 8'd20);
    reset_in(S_TAIL, "park1 tail");
    request(6'd63, 8'd50);
    expect_pulse(6'd63, 50);

    // reset in every HV state, with hv held high through the calibration
    // that follows
    hv = 1'b1;
    request(6'd63, 8'd20);
    reset_in(S_HV_BYPASS, "HV bypass off");
    request(6'd63, 8'd20);
    reset_in(S_HV_WARMUP, "HV warm-up");
    request(6'd63, 8'd20);
    reset_in(S_ENTRY, "HV park1 entry");
    request(6'd63, 8'd20);
    reset_in(S_PHASE_A, "HV phase A");
    request(6'd63, 8'd20);
    reset_in(S_SWAP, "HV park2");
    request(6'd63, 8'd20);
    reset_in(S_PHASE_B, "HV phase B");
    request(6'd63, 8'd20);
    reset_in(S_TAIL, "HV park1 tail");
    request(6'd63, 8'd20);
    reset_in(S_HV_DRAIN, "HV drain");
    request(6'd63, 8'd20);
    reset_in(S_HV_RELEASE, "HV release");
    request(6'd63, 8'd50);
    expect_pulse(6'd63, 50, 1'b1);
    hv = 1'b0;
    request(6'd63, 8'd50);
    expect_pulse(6'd63, 50);

    // figures
    $display("calibrations = %0d", calibrations);
    $display("pulses = %0d", pulses_run);
    $display("hv_pulses = %0d", hv_pulses_run);
    $display("resets = %0d", resets);
    $display("cal_cycles = %0d", cal_worst);
    $display("residue_steps = %0.3f", residue_worst);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #(100_000.0 * TCLK);
    fail("bench timeout");
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
