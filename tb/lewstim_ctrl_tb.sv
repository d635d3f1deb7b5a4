// ------------------------------------------------------------------------------
// lewstim_ctrl_tb.sv    Self-checking bench for the channel controller
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module lewstim_ctrl_tb;

  // ------------------------------------------------------------------------------
  // Bench constants
  // ------------------------------------------------------------------------------

  localparam real TCLK      = 1000.0;  // ns, 1 MHz
  localparam real IREF      = 63.0;    // uA, bench reference
  localparam real CMP_DELAY = 200.0;   // ns, strobe to latched decision through the shifters
  localparam int  CAL_LIMIT = 40;      // cycles, reset release to cal_done
  localparam int  HOLD      = 2;       // cycles, trim change to release of the comparison node
  localparam int  QUIET     = 20;      // cycles watched after an ignored request
  localparam int  TIMEOUT   = 600;     // cycles, longest pulse is 519

  localparam int OFF   = 0;
  localparam int PARK1 = 1;
  localparam int A     = 2;
  localparam int PARK2 = 3;
  localparam int B     = 4;
  localparam int BAD   = 5;

  // ------------------------------------------------------------------------------
  // Device under test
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

  always #(TCLK / 2) clk = ~clk;

  // ------------------------------------------------------------------------------
  // Bookkeeping
  // ------------------------------------------------------------------------------

  int  failures      = 0;
  int  calibrations  = 0;
  int  cal_worst     = 0;
  real residue_worst = 0.0;
  int  pulses_run    = 0;
  bit  armed         = 1'b0;

  task automatic fail(input string message);
    failures++;
    $display("FAIL  %0t ns  %s", $time, message);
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
  // Comparator stand-in
  // ------------------------------------------------------------------------------

  real i_untrimmed = 63.0;  // uA, replica current at trim 16 with half off
  real t_trim      = 0.0;
  real t_release   = 0.0;

  function automatic real replica(input logic [4:0] trim_code, input logic half_unit);
    return i_untrimmed * (50.0 + trim_code + 0.5 * half_unit) / 66.0;
  endfunction

  always @(trim) t_trim = $realtime;

  // cmp_rst also falls at cal_done, where cal_active drops with it
  always @(negedge cmp_rst) begin
    t_release = $realtime;
    #0.001;
    if (armed && cal_active && $realtime - t_trim < HOLD * TCLK - 1.0)
      fail($sformatf("comparison node released less than %0d cycles after a trim change", HOLD));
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

  // The latch holds its last decision and is unresolved for CMP_DELAY after
  // the strobe, so an early sample shows up as an unknown trim bit.
  always @(posedge cmp_clk) begin
    if (cmp_rst !== 1'b0) fail("strobe while the comparison node is held");
    if ($realtime - t_release < TCLK - 1.0) fail("strobe less than one cycle after release");
    if (half !== 1'b0) fail("half unit on during the search");
    if (cal_active !== 1'b1 || code !== 6'd63 || bridge() != PARK1)
      fail("strobe outside full-scale park1 calibration");
    cmp = 1'bx;
    cmp <= #(CMP_DELAY) (replica(trim, half) < IREF);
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
  // Stimulus tasks
  // ------------------------------------------------------------------------------

  // Reset for three cycles, release off the clock edge and wait for cal_done.
  // With early set, a request is made mid-calibration, short or, with hold
  // set, kept high past cal_done.
  task automatic calibrate(input real untrimmed, input bit early, input bit hold);
    int  cycles;
    real target, residue;

    i_untrimmed = untrimmed;
    @(negedge clk);
    rst_n = 1'b0;
    repeat (3) @(negedge clk);
    #(TCLK / 4) rst_n = 1'b1;
    armed = 1'b1;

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

    // SAR target on the code scale, inside the range when 50 <= target <= 82
    target  = 66.0 * IREF / untrimmed - 50.0;
    residue = (replica(trim, half) - IREF) / (untrimmed / 66.0);
    if (target >= 0.0 && target <= 32.0) begin
      if (residue > 0.5 + 1e-9 || residue < -0.5 - 1e-9)
        fail($sformatf("residue %0.3f step at %0.2f uA, trim %0d", residue, untrimmed, trim));
      if (residue < 0.0 && -residue > residue_worst) residue_worst = -residue;
      if (residue >= 0.0 && residue > residue_worst) residue_worst = residue;
    end else if (target > 32.0) begin
      if (trim !== 5'd31) fail($sformatf("trim %0d, not at the upper rail, at %0.2f uA", trim, untrimmed));
    end else begin
      if (trim !== 5'd0) fail($sformatf("trim %0d, not at the lower rail, at %0.2f uA", trim, untrimmed));
    end

    if (early) begin
      expect_quiet("request made during calibration");
      pulse = 1'b0;
      expect_quiet("request released after calibration");
    end else begin
      @(negedge clk);
      if (bridge() != OFF || code !== 6'd0) fail("bridge not off after calibration");
    end
  endtask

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

  // Record the bridge as runs of states sampled mid-cycle and compare with
  // off, park1 5, A width, park2 1, B width, park1 2, off.
  task automatic expect_pulse(input logic [5:0] amplitude, input int cycles);
    int state_run[0:7];
    int length_run[0:7];
    int runs, waited, state;

    waited = 0;
    while (bridge() == OFF && waited < 10) begin
      @(negedge clk);
      waited++;
    end
    if (bridge() == OFF) begin
      fail($sformatf("width %0d pulse never started", cycles));
      return;
    end

    runs = 0;
    while (bridge() != OFF && waited < TIMEOUT) begin
      state = bridge();
      if (code !== amplitude) fail($sformatf("code %0d in %s, expected %0d", code, name(state), amplitude));
      if (busy !== 1'b1) fail($sformatf("busy low in %s", name(state)));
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
  endtask

  task automatic wait_state(input int state, input int extra);
    int waited;
    waited = 0;
    while (bridge() != state && waited < TIMEOUT) begin
      @(negedge clk);
      waited++;
    end
    repeat (extra) @(negedge clk);
  endtask

  // ------------------------------------------------------------------------------
  // Test sequence
  // ------------------------------------------------------------------------------

  real untrimmed_set[$];
  real target;

  initial begin
    // residue across two trim steps around the reset code
    for (int i = 0; i <= 20; i++) begin
      target = 15.05 + 0.1 * i;
      untrimmed_set.push_back(66.0 * IREF / (50.0 + target));
    end

    // +-20 % of the untrimmed current, and beyond both rails
    for (int i = -5; i <= 5; i++) untrimmed_set.push_back(IREF * (1.0 + 0.04 * i));
    untrimmed_set.push_back(48.0);
    untrimmed_set.push_back(86.0);

    // calibration sweep
    foreach (untrimmed_set[i]) calibrate(untrimmed_set[i], 1'b0, 1'b0);

    // requests before cal_done, short and held past it
    amp   = 6'd63;
    width = 8'd10;
    calibrate(63.0, 1'b1, 1'b0);
    calibrate(60.0, 1'b1, 1'b1);

    // pulse shapes
    request(6'd63, 8'd1);
    expect_pulse(6'd63, 1);
    request(6'd21, 8'd50);
    expect_pulse(6'd21, 50);
    request(6'd1, 8'd255);
    expect_pulse(6'd1, 255);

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

    // reset in the middle of phase A
    request(6'd63, 8'd50);
    wait_state(A, 20);
    #(0.41 * TCLK) rst_n = 1'b0;
    #1;
    if (bridge() != OFF || code !== 6'd0 || busy !== 1'b0 || cal_done !== 1'b0 ||
        trim !== 5'd16 || half !== 1'b0 || cal_active !== 1'b0 || cmp_rst !== 1'b0 ||
        cmp_clk !== 1'b0)
      fail("outputs not in the reset state after reset in phase A");
    repeat (2) @(negedge clk);
    if (bridge() != OFF) fail("bridge left off while reset is held");
    calibrate(63.0, 1'b0, 1'b0);
    request(6'd63, 8'd50);
    expect_pulse(6'd63, 50);

    // figures
    $display("calibrations = %0d", calibrations);
    $display("pulses = %0d", pulses_run);
    $display("cal_cycles = %0d", cal_worst);
    $display("residue_steps = %0.3f", residue_worst);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #(50_000.0 * TCLK);
    fail("bench timeout");
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
