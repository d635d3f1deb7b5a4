// ------------------------------------------------------------------------------
// model_tb.sv    Controller and channel model, calibration and one pulse
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module model_tb;

  localparam real TCLK       = 1000.0;  // ns, 1 MHz
  localparam real IBIAS      = 10.0e-6; // A
  localparam real IREF       = 63.0e-6; // A
  localparam real RLOAD      = 1.0e3;   // Ohm
  localparam real CLOAD      = 1.0e-6;  // F
  localparam int  CAL_LIMIT  = 100;     // cycles, reset release to cal_done
  localparam int  WIDTH      = 20;      // cycles a phase
  localparam int  SAMPLE     = 10;      // cycles into a phase

  logic clk = 1'b0, rst_n = 1'b0, pulse = 1'b0;
  logic [4:0] trim;
  logic [5:0] code;
  logic half, cal_active, cmp_rst, cmp_clk, sink_en, p1, p2, n1, n2, dis, cal_done, busy, cmp;
  logic hv_en, byp, pump_en;
  real  vdd, ibias, iref, rload, cload, i_load;

  lewstim_ctrl ctrl (
      .clk (clk), .rst_n (rst_n), .pulse (pulse), .width (8'(WIDTH)), .amp (6'd63), .cmp (cmp), .hv (1'b0),
      .trim (trim), .half (half), .cal_active (cal_active), .cmp_rst (cmp_rst), .cmp_clk (cmp_clk),
      .code (code), .sink_en (sink_en), .p1 (p1), .p2 (p2), .n1 (n1), .n2 (n2), .dis (dis),
      .cal_done (cal_done), .busy (busy), .hv_en (hv_en), .byp (byp), .pump_en (pump_en));

  lewstim_channel channel (
      .trim (trim), .half (half), .code (code), .sink_en (sink_en), .cal_active (cal_active),
      .cmp_rst (cmp_rst), .cmp_clk (cmp_clk), .p1 (p1), .p2 (p2), .n1 (n1), .n2 (n2), .dis (dis),
      .cmp (cmp), .vdd (vdd), .ibias (ibias), .iref (iref), .rload (rload), .cload (cload),
      .i_load (i_load));

  always #(TCLK / 2) clk = ~clk;

  initial begin
    real scale, phase_a, phase_b;
    int  cycles;

    if (!$value$plusargs("vdd=%g", vdd)) $fatal(1, "model_tb: give +vdd=VOLTS");
    if (!$value$plusargs("ibias_scale=%g", scale)) $fatal(1, "model_tb: give +ibias_scale=X");
    ibias = IBIAS * scale;
    iref  = IREF;
    rload = RLOAD;
    cload = CLOAD;

    // reset and calibration
    repeat (5) @(negedge clk);
    rst_n = 1'b1;
    cycles = 0;
    while (!cal_done) begin
      @(posedge clk);
      if (++cycles > CAL_LIMIT) $fatal(1, "model_tb: no cal_done within %0d cycles", CAL_LIMIT);
    end
    $display("cal_cycles = %0d", cycles);
    $display("trim = %0d", trim);
    $display("half = %0d", half);

    // one full-scale pulse, sampled inside each phase
    repeat (3) @(negedge clk);
    pulse = 1'b1;
    wait (p1 && n2 && !p2 && !n1);
    repeat (SAMPLE) @(negedge clk);
    phase_a = i_load;
    wait (p2 && n1 && !p1 && !n2);
    repeat (SAMPLE) @(negedge clk);
    phase_b = i_load;
    wait (!busy);
    $display("full_scale_ma = %.9g", phase_a * 1.0e3);
    $display("phase_b_ma = %.9g", phase_b * 1.0e3);
    $finish;
  end

endmodule
