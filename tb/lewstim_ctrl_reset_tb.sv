// ------------------------------------------------------------------------------
// lewstim_ctrl_reset_tb.sv    Reset test from unknown inputs and state
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module lewstim_ctrl_reset_tb;

  localparam real TCLK         = 1000.0;  // ns, 1 MHz
  localparam int  RESET_HOLD   = 4;       // cycles with rst_n low
  localparam int  AFTER_CYCLES = 60;      // cycles watched after release, past cal_done

  // ------------------------------------------------------------------------------
  // Device under test
  // ------------------------------------------------------------------------------

  // Every input starts unknown, clk included.
  logic       clk;
  logic       rst_n;
  logic       pulse;
  logic [7:0] width;
  logic [5:0] amp;
  logic       cmp;
  logic       hv;

  logic [4:0] trim;
  logic       half, cal_active, cmp_rst, cmp_clk;
  logic [5:0] code;
  logic       sink_en, p1, p2, n1, n2, dis, cal_done, busy;
  logic       hv_en, byp, pump_en;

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

  wire [25:0] outputs = {trim, half, cal_active, cmp_rst, cmp_clk, code, sink_en,
                         p1, p2, n1, n2, dis, cal_done, busy, hv_en, byp, pump_en};

  // trim 16, bridge off, normal mode (bypass on), everything else low
  localparam logic [25:0] RESET_VALUE = {5'd16, 1'b0, 1'b0, 1'b0, 1'b0, 6'd0, 1'b0,
                                         1'b0, 1'b0, 1'b1, 1'b1, 1'b1, 1'b0, 1'b0,
                                         1'b0, 1'b1, 1'b0};

  function automatic int unknown_bits(input logic [25:0] value);
    int count;
    count = 0;
    for (int i = 0; i < 26; i++)
      if (value[i] !== 1'b0 && value[i] !== 1'b1) count++;
    return count;
  endfunction

  // ------------------------------------------------------------------------------
  // Sequence
  // ------------------------------------------------------------------------------

  int unknown_outputs    = 0;
  int reset_value_errors = 0;
  int unknown_before     = 0;

  // rst_n falls before clk starts, so no clock edge can lend the state a
  // known value through the default branch of a case statement.
  initial begin
    #(0.3 * TCLK) clk = 1'b0;
    forever #(TCLK / 2) clk = ~clk;
  end

  initial begin
    #(0.1 * TCLK) unknown_before = unknown_bits(outputs);

    // reset with clk running and every other input unknown
    #(0.1 * TCLK) rst_n = 1'b0;
    repeat (RESET_HOLD) @(negedge clk);
    unknown_outputs += unknown_bits(outputs);
    if (outputs !== RESET_VALUE) begin
      reset_value_errors++;
      $display("reset value %b, expected %b", outputs, RESET_VALUE);
    end

    // release with inputs driven and watch every cycle
    pulse = 1'b0;
    width = 8'd10;
    amp   = 6'd63;
    cmp   = 1'b0;
    hv    = 1'b1;
    #(0.3 * TCLK) rst_n = 1'b1;
    repeat (AFTER_CYCLES) begin
      @(negedge clk);
      unknown_outputs += unknown_bits(outputs);
    end
    if (cal_done !== 1'b1) begin
      reset_value_errors++;
      $display("no cal_done within %0d cycles of release", AFTER_CYCLES);
    end

    // one HV pulse after calibration
    pulse = 1'b1;
    repeat (60) begin
      @(negedge clk);
      unknown_outputs += unknown_bits(outputs);
    end

    $display("unknown_before_reset = %0d", unknown_before);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("reset_value_errors = %0d", reset_value_errors);
    $finish;
  end

endmodule
