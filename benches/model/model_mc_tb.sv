// ------------------------------------------------------------------------------
// model_mc_tb.sv    Calibration of the channel model over drawn parameters
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module model_mc_tb;

  localparam real TCLK      = 1000.0;  // ns, 1 MHz
  localparam int  CAL_LIMIT = 100;     // cycles, reset release to cal_done
  localparam int  WIDTH     = 4;       // cycles a phase
  localparam int  SAMPLE    = 2;       // cycles into phase A

  logic clk = 1'b0, rst_n = 1'b0, pulse = 1'b0;
  logic [4:0] trim;
  logic [5:0] code;
  logic half, cal_active, cmp_rst, cmp_clk, sink_en, p1, p2, n1, n2, dis, cal_done, busy, cmp;
  logic hv_en, byp, pump_en;
  real  vdd = 3.3, ibias = 10.0e-6, iref = 63.0e-6, rload = 1.0e3, cload = 1.0e-6, i_load;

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

  // One calibration a draw: new parameters, reset, calibration, then one
  // short full-scale pulse whose phase A current is the result.
  initial begin
    string folder;
    int    draws, cycles;
    if (!$value$plusargs("mc_folder=%s", folder)) $fatal(1, "model_mc_tb: give +mc_folder=DIR");
    if (!$value$plusargs("mc_draws=%d", draws)) $fatal(1, "model_mc_tb: give +mc_draws=N");

    for (int draw = 0; draw < draws; draw++) begin
      @(negedge clk);
      rst_n = 1'b0;
      pulse = 1'b0;
      channel.read_params($sformatf("%s/draw_%04d.params", folder, draw));
      repeat (3) @(negedge clk);
      rst_n = 1'b1;
      cycles = 0;
      while (!cal_done) begin
        @(posedge clk);
        if (++cycles > CAL_LIMIT) $fatal(1, "model_mc_tb: draw %0d, no cal_done", draw);
      end
      repeat (3) @(negedge clk);
      pulse = 1'b1;
      wait (p1 && n2 && !p2 && !n1);
      repeat (SAMPLE) @(negedge clk);
      $display("draw %0d trim %0d half %0d full_scale %.9g", draw, trim, half, i_load);
      wait (!busy);
    end
    $finish;
  end

endmodule
