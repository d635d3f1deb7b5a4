// ------------------------------------------------------------------------------
// lewstim_ctrl.sv    Trim calibration and biphasic pulse sequencer
// ------------------------------------------------------------------------------

module lewstim_ctrl #(
    parameter int SETTLE_CYCLES    = 12,
    parameter int HOLD_CYCLES      = 2,
    parameter int INTEGRATE_CYCLES = 1,
    parameter int STROBE_CYCLES    = 1,
    parameter int ENTRY_CYCLES     = 5,
    parameter int SWAP_CYCLES      = 1,
    parameter int TAIL_CYCLES      = 2,
    parameter int BYPASS_CYCLES    = 1,
    parameter int WARMUP_CYCLES    = 1,
    parameter int DRAIN_CYCLES     = 1,
    parameter int RELEASE_CYCLES   = 1
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       pulse,
    input  logic [7:0] width,
    input  logic [5:0] amp,
    input  logic       cmp,
    input  logic       hv,
    output logic [4:0] trim,
    output logic       half,
    output logic       cal_active,
    output logic       cmp_rst,
    output logic       cmp_clk,
    output logic [5:0] code,
    output logic       sink_en,
    output logic       p1,
    output logic       p2,
    output logic       n1,
    output logic       n2,
    output logic       dis,
    output logic       cal_done,
    output logic       busy,
    output logic       hv_en,
    output logic       byp,
    output logic       pump_en
);

  // ------------------------------------------------------------------------------
  // States
  // ------------------------------------------------------------------------------

  typedef enum logic [3:0] {
    OFF,
    CAL_SETTLE,
    SAR_HOLD,
    SAR_INTEGRATE,
    SAR_STROBE,
    ENTRY,
    PHASE_A,
    SWAP,
    PHASE_B,
    TAIL,
    HV_BYPASS,
    HV_WARMUP,
    HV_DRAIN,
    HV_RELEASE
  } state_t;

  localparam logic [5:0] FULL_SCALE = 6'd63;
  localparam logic [4:0] TRIM_RESET = 5'b10000;

  // ------------------------------------------------------------------------------
  // Reset synchroniser
  // ------------------------------------------------------------------------------

  // Every other flip-flop is cleared by rst_sync_n, so assertion reaches the
  // outputs asynchronously while release is aligned to clk.
  logic rst_meta_n, rst_sync_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {rst_sync_n, rst_meta_n} <= 2'b00;
    else        {rst_sync_n, rst_meta_n} <= {rst_meta_n, 1'b1};

  // ------------------------------------------------------------------------------
  // Pulse request synchroniser and edge detect
  // ------------------------------------------------------------------------------

  logic pulse_meta, pulse_sync, pulse_last;

  always_ff @(posedge clk or negedge rst_sync_n)
    if (!rst_sync_n) {pulse_last, pulse_sync, pulse_meta} <= 3'b000;
    else             {pulse_last, pulse_sync, pulse_meta} <= {pulse_sync, pulse_meta, pulse};

  wire request = pulse_sync & ~pulse_last;
  wire accept  = request & cal_done & (amp != 6'd0) & (width != 8'd0);

  // ------------------------------------------------------------------------------
  // Next state
  // ------------------------------------------------------------------------------

  state_t     state, state_next;
  logic [7:0] count, count_next;
  logic [4:0] trial, trial_next;
  logic [4:0] trim_next;
  logic [5:0] amp_held, amp_next;
  logic [7:0] width_held, width_next;
  logic       hv_held, hv_next;
  logic       done_next;

  wire expired = (count == 8'd0);

  always_comb begin
    state_next = state;
    count_next = expired ? 8'd0 : count - 8'd1;
    trial_next = trial;
    trim_next  = trim;
    amp_next   = amp_held;
    width_next = width_held;
    hv_next    = hv_held;
    done_next  = cal_done;

    case (state)
      OFF:
        if (!cal_done) begin
          state_next = CAL_SETTLE;
          count_next = 8'(SETTLE_CYCLES - 1);
        end else if (accept) begin
          amp_next   = amp;
          width_next = width;
          hv_next    = hv;
          // hv is read only here, so a pulse keeps its mode to the end and
          // the supply returns to normal mode between pulses.
          if (hv) begin
            state_next = HV_BYPASS;
            count_next = 8'(BYPASS_CYCLES - 1);
          end else begin
            state_next = ENTRY;
            count_next = 8'(ENTRY_CYCLES - 1);
          end
        end

      // calibration
      CAL_SETTLE:
        if (expired) begin
          state_next = SAR_HOLD;
          count_next = 8'(HOLD_CYCLES - 1);
          trim_next  = trim | trial;
        end

      SAR_HOLD:
        if (expired) begin
          state_next = SAR_INTEGRATE;
          count_next = 8'(INTEGRATE_CYCLES - 1);
        end

      SAR_INTEGRATE:
        if (expired) begin
          state_next = SAR_STROBE;
          count_next = 8'(STROBE_CYCLES - 1);
        end

      // The comparator holds its decision once strobed, so one sample is enough.
      // A rejected bit is cleared on the same edge that sets the next trial
      // bit, so the trim DAC only visits codes on the search path.
      SAR_STROBE:
        if (expired) begin
          trim_next = (cmp ? trim : trim & ~trial) | (trial >> 1);
          if (trial == 5'b00001) begin
            state_next = OFF;
            done_next  = 1'b1;
          end else begin
            state_next = SAR_HOLD;
            count_next = 8'(HOLD_CYCLES - 1);
            trial_next = trial >> 1;
          end
        end

      // HV entry: bypass off, then vsw and pump, then warm-up
      HV_BYPASS:
        if (expired) begin
          state_next = HV_WARMUP;
          count_next = 8'(WARMUP_CYCLES - 1);
        end

      HV_WARMUP:
        if (expired) begin
          state_next = ENTRY;
          count_next = 8'(ENTRY_CYCLES - 1);
        end

      // pulse
      ENTRY:
        if (expired) begin
          state_next = PHASE_A;
          count_next = width_held - 8'd1;
        end

      PHASE_A:
        if (expired) begin
          state_next = SWAP;
          count_next = 8'(SWAP_CYCLES - 1);
        end

      SWAP:
        if (expired) begin
          state_next = PHASE_B;
          count_next = width_held - 8'd1;
        end

      PHASE_B:
        if (expired) begin
          state_next = TAIL;
          count_next = 8'(TAIL_CYCLES - 1);
        end

      TAIL:
        if (expired && hv_held) begin
          state_next = HV_DRAIN;
          count_next = 8'(DRAIN_CYCLES - 1);
        end else if (expired) begin
          state_next = OFF;
        end

      // HV exit: pump off and bypass on while vhv drains into vdd, then hv_en
      // off while vsw is pulled to vss. The release stays busy, so the next
      // pulse never starts with vsw still up.
      HV_DRAIN:
        if (expired) begin
          state_next = HV_RELEASE;
          count_next = 8'(RELEASE_CYCLES - 1);
        end

      HV_RELEASE:
        if (expired) state_next = OFF;

      default: state_next = OFF;
    endcase
  end

  // ------------------------------------------------------------------------------
  // State and registered outputs
  // ------------------------------------------------------------------------------

  // Outputs are decoded from the next state and registered with it, so the
  // level shifters never see a decoding glitch.
  wire calibrating = (state_next == CAL_SETTLE) | (state_next == SAR_HOLD) |
                     (state_next == SAR_INTEGRATE) | (state_next == SAR_STROBE);
  wire bridging    = (state_next == ENTRY) | (state_next == PHASE_A) | (state_next == SWAP) |
                     (state_next == PHASE_B) | (state_next == TAIL);

  // The bypass opens a cycle before vsw and the pump start. The pump runs
  // through every bridge state of an HV pulse, since park draws the sink's
  // current from vhv, and stops with the bypass closing on the edge that
  // turns the bridge off.
  wire pumping     = (state_next == HV_WARMUP) | (bridging & hv_next);
  wire boosted     = pumping | (state_next == HV_DRAIN);

  // busy covers the HV entry and exit as well, since requests are ignored there.
  wire pulsing     = bridging | boosted | (state_next == HV_BYPASS) | (state_next == HV_RELEASE);

  always_ff @(posedge clk or negedge rst_sync_n)
    if (!rst_sync_n) begin
      state      <= OFF;
      count      <= 8'd0;
      trial      <= TRIM_RESET;
      amp_held   <= 6'd0;
      width_held <= 8'd0;
      hv_held    <= 1'b0;
      trim       <= TRIM_RESET;
      half       <= 1'b0;
      cal_done   <= 1'b0;
      cal_active <= 1'b0;
      {hv_en, byp, pump_en} <= 3'b010;
      cmp_rst    <= 1'b0;
      cmp_clk    <= 1'b0;
      code       <= 6'd0;
      busy       <= 1'b0;
      {p1, p2, n1, n2, dis, sink_en} <= 6'b0011_10;
    end else begin
      state      <= state_next;
      count      <= count_next;
      trial      <= trial_next;
      amp_held   <= amp_next;
      width_held <= width_next;
      hv_held    <= hv_next;
      trim       <= trim_next;
      half       <= done_next;
      cal_done   <= done_next;
      cal_active <= calibrating;
      cmp_rst    <= (state_next == CAL_SETTLE) | (state_next == SAR_HOLD);
      cmp_clk    <= (state_next == SAR_STROBE);
      code       <= calibrating ? FULL_SCALE : bridging ? amp_next : 6'd0;
      busy       <= pulsing;
      hv_en      <= boosted;
      byp        <= ~pumping & (state_next != HV_BYPASS);
      pump_en    <= pumping;

      // bridge: p1 p2 n1 n2 dis sink_en
      case (state_next)
        PHASE_A: {p1, p2, n1, n2, dis, sink_en} <= 6'b1001_01;
        SWAP:    {p1, p2, n1, n2, dis, sink_en} <= 6'b0101_01;
        PHASE_B: {p1, p2, n1, n2, dis, sink_en} <= 6'b0110_01;
        OFF, HV_BYPASS, HV_WARMUP, HV_DRAIN, HV_RELEASE:
                 {p1, p2, n1, n2, dis, sink_en} <= 6'b0011_10;
        default: {p1, p2, n1, n2, dis, sink_en} <= 6'b1010_01;
      endcase
    end

endmodule
