// ------------------------------------------------------------------------------
// model_probe_tb.sv    Channel model under fixed inputs, for its tests
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module model_probe_tb;

  logic [4:0] trim = 5'd16;
  logic [5:0] code = 6'd63;
  logic half = 1'b0, sink_en = 1'b1, cal_active = 1'b0, cmp_rst = 1'b1, cmp_clk = 1'b0;
  logic p1 = 1'b1, p2 = 1'b0, n1 = 1'b1, n2 = 1'b0, dis = 1'b0;
  logic cmp;
  real  vdd = 3.3, ibias = 10.0e-6, iref = 63.0e-6, rload = 1.0e3, cload = 1.0e-6, i_load;

  lewstim_channel dut (.*);

  // A reference change of 1 fA makes the model update now, and the 1 ps wait
  // lets it do so before a value is read.
  task automatic settle_now();
    iref = iref + 1.0e-15;
    #0.001;
  endtask

  task automatic show(input string name, input real value);
    $display("%s = %.9g", name, value);
  endtask

  task automatic decide(input string name, input real reference);
    cmp_rst = 1'b1;
    iref    = reference;
    #2000 cmp_rst = 1'b0;
    #1000 cmp_clk = 1'b1;
    #500  show(name, cmp);
    cmp_clk = 1'b0;
    cmp_rst = 1'b1;
  endtask

  initial begin
    // full scale, trim and DAC in park1
    #5000 show("fs_park_ma", dut.i_sink * 1.0e3);
    trim = 5'd0;
    #5000 show("fs_trim0_ma", dut.i_sink * 1.0e3);
    trim = 5'd16;
    half = 1'b1;
    #5000 show("fs_half_ma", dut.i_sink * 1.0e3);
    half = 1'b0;
    code = 6'd1;
    #5000 show("code1_ua", dut.i_sink * 1.0e6);
    code = 6'd63;
    ibias = 11.0e-6;
    #5000 show("fs_bias_ma", dut.i_sink * 1.0e3);
    ibias = 10.0e-6;

    // replica and gate line after a trim step
    cal_active = 1'b1;
    #5000 show("replica_ua", dut.i_replica * 1.0e6);
    trim = 5'd24;
    #100 settle_now();
    show("replica_tau_ua", dut.i_replica * 1.0e6);
    trim = 5'd16;
    #5000;

    // comparator, replica at 62.5 uA
    decide("cmp_at_63", 63.0e-6);
    decide("cmp_at_62", 62.0e-6);
    cal_active = 1'b0;
    #10 show("cmp_disabled", cmp);
    iref = 63.0e-6;

    // compliance knee at 1.2 V, capacitor held
    cload = 0.0;
    vdd   = 1.2;
    {p1, p2, n1, n2} = 4'b1001;
    #1000 show("knee_ma", i_load * 1.0e3);
    vdd = 3.3;
    {p1, p2, n1, n2} = 4'b1010;
    cload = 1.0e-6;

    // biphasic pulse into 1 kOhm and 1 uF, then the off state
    #1000 {p1, p2, n1, n2} = 4'b1001;
    #10000 settle_now();
    show("phase_a_ma", i_load * 1.0e3);
    show("vcap_a_mv", dut.v_cap * 1.0e3);
    {p1, p2, n1, n2} = 4'b0101;
    #1000 show("park2_ma", i_load * 1.0e3);
    {p1, p2, n1, n2} = 4'b0110;
    #5000 settle_now();
    show("phase_b_ma", i_load * 1.0e3);
    show("vcap_b_mv", dut.v_cap * 1.0e3);
    {p1, p2, n1, n2} = 4'b0011;
    sink_en = 1'b0;
    dis = 1'b1;
    #1 show("short_ua", i_load * 1.0e6);
    #1050000 settle_now();
    show("short_later_ua", i_load * 1.0e6);
    $finish;
  end

endmodule
