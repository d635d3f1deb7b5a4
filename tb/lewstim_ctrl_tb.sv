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
  localparam int  TIMEOUT   = 600;      // cycles, longest pulse is 519

  // bridge states
  localparam int OFF   = 0;
  localparam int PARK1 = 1;
  localparam int A     = 2;
  localparam int PARK2 = 3;
  localparam int B     = 4;
  localparam int BAD   = 5;

  // controller states, in the order of the RTL's state_t
  localparam int S_OFF       = 0;
  localparam int S_SETTLE    = 1;
  localparam int S_HOLD      = 2;
  localparam int S_INTEGRATE = 3;
  localparam int S_STROBE    = 4;
  localparam int S_ENTRY     = 5;
  localparam int S_PHASE_A   = 6;
  localparam int S_SWAP      = 7;
  localparam int S_PHASE_B   = 8;
  localparam int S_TAIL      = 9;

  // ------------------------------------------------------------------------------
  // Controller and channel
  // ------------------------------------------------------------------------------

  logic       clk   = 1'b0;
  logic       rst_n = 1'b0;
  logic       pulse = 1'b0;
  logic [7:0] width = 8'd0;
  logic [5:0] amp   = 6'd0;
  logic       cmp;

  logic [4:0] trim;
  logic       half, cal_active, cmp_rst, cmp_clk;
  logic [5:0] code;
  logic       sink_en, p1, p2, n1, n2, dis, cal_done, busy;

  real ibias  = IBIAS;
  real i_load;

  lewstim_ctrl dut (
      .clk        (clk),
      .rst_n      (rst_n),
      .pulse      (pulse),
      .width      (width),
      .amp        (amp),
      .cmp        (cmp),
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
      .busy       (busy)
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
      if (busy !== (bridge() != OFF)) fail("busy does not match the bridge");
    end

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
      if (bridge() != OFF || code !== 6'd0) fail("bridge not off after calibration");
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
    pulse <= #(3.0 * TCLK) 1'b0;
  endtask

  task automatic expect_quiet(input string reason);
    repeat (QUIET) begin
      @(negedge clk);
      if (bridge() != OFF || busy !== 1'b0 || code !== 6'd0) begin
        fail($sformatf("bridge left off after %s", reason));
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

  // Record the bridge as runs of states sampled mid-cycle and compare with
  // off, park1 5, A width, park2 1, B width, park1 2, off.
  task automatic expect_pulse(input logic [5:0] amplitude, input int cycles);
    int  state_run[0:7];
    int  length_run[0:7];
    int  runs, waited, state;
    real charge;

    waited = 0;
    while (bridge() == OFF && waited < 10) begin
      @(negedge clk);
      waited++;
    end
    if (bridge() == OFF) begin
      fail($sformatf("width %0d pulse never started", cycles));
      return;
    end

    runs   = 0;
    charge = 0.0;
    while (bridge() != OFF && waited < TIMEOUT) begin
      state = bridge();
      if (code !== amplitude) fail($sformatf("code %0d in %s, expected %0d", code, name(state), amplitude));
      if (busy !== 1'b1) fail($sformatf("busy low in %s", name(state)));
      check_load(state, amplitude);
      charge += i_load * TCLK * 1e-9;
      if (runs > 0 && state_run[runs-1] == state) length_run[runs-1]++;
      else if (runs < 8) begin
        state_run[runs]  = state;
        length_run[runs] = 1;
        runs++;
      end
      @(negedge clk);
      waited++;
    end
    pulses_run++;

    if (runs != 5 || state_run[0] != PARK1 || state_run[1] != A || state_run[2] != PARK2 ||
        state_run[3] != B || state_run[4] != PARK1) begin
      fail($sformatf("width %0d pulse took %0d runs, wrong state order", cycles, runs));
      for (int i = 0; i < runs && i < 8; i++)
        $display("        %-7s %0d", name(state_run[i]), length_run[i]);
      return;
    end
    if (length_run[0] != 5) fail($sformatf("park1 entry %0d cycles", length_run[0]));
    if (length_run[1] != cycles) fail($sformatf("phase A %0d cycles, width %0d", length_run[1], cycles));
    if (length_run[2] != 1) fail($sformatf("park2 %0d cycles", length_run[2]));
    if (length_run[3] != cycles) fail($sformatf("phase B %0d cycles, width %0d", length_run[3], cycles));
    if (length_run[4] != 2) fail($sformatf("park1 tail %0d cycles", length_run[4]));
    if (length_run[1] != length_run[3]) fail("unequal phases");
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
    #1;
    resets++;
    if (bridge() != OFF || code !== 6'd0 || busy !== 1'b0 || cal_done !== 1'b0 ||
        trim !== 5'd16 || half !== 1'b0 || cal_active !== 1'b0 || cmp_rst !== 1'b0 ||
        cmp_clk !== 1'b0)
      fail($sformatf("outputs not in the reset state after reset in %s", label));
    repeat (2) begin
      @(negedge clk);
      if (bridge() != OFF || cal_done !== 1'b0) fail($sformatf("reset state left while reset is held, %s", label));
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

    // figures
    $display("calibrations = %0d", calibrations);
    $display("pulses = %0d", pulses_run);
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
