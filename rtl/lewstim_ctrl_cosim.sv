// ------------------------------------------------------------------------------
// lewstim_ctrl_cosim.sv    Vector-port wrapper for ngspice d_cosim
// ------------------------------------------------------------------------------

// vlnggen orders ports by its own rules, so every signal travels in one input
// and one output vector. d_cosim maps the first node of each bracketed list to
// the vector's most significant bit.
//
// Input vector din, in ngspice node order:
//
//   node   bit        signal
//   0      din[18]    hv
//   1      din[17]    cmp
//   2-7    din[16:11] amp[5:0]
//   8-15   din[10:3]  width[7:0]
//   16     din[2]     pulse
//   17     din[1]     rst_n
//   18     din[0]     clk
//
// Output vector dout, in ngspice node order:
//
//   node   bit         signal
//   0-4    dout[25:21] trim[4:0]
//   5      dout[20]    half
//   6      dout[19]    cal_active
//   7      dout[18]    cmp_rst
//   8      dout[17]    cmp_clk
//   9-14   dout[16:11] code[5:0]
//   15     dout[10]    sink_en
//   16     dout[9]     p1
//   17     dout[8]     p2
//   18     dout[7]     n1
//   19     dout[6]     n2
//   20     dout[5]     dis
//   21     dout[4]     cal_done
//   22     dout[3]     busy
//   23     dout[2]     hv_en
//   24     dout[1]     byp
//   25     dout[0]     pump_en

module lewstim_ctrl_cosim (
    input  logic [18:0] din,
    output logic [25:0] dout
);

  lewstim_ctrl core (
      .clk        (din[0]),
      .rst_n      (din[1]),
      .pulse      (din[2]),
      .width      (din[10:3]),
      .amp        (din[16:11]),
      .cmp        (din[17]),
      .hv         (din[18]),
      .trim       (dout[25:21]),
      .half       (dout[20]),
      .cal_active (dout[19]),
      .cmp_rst    (dout[18]),
      .cmp_clk    (dout[17]),
      .code       (dout[16:11]),
      .sink_en    (dout[10]),
      .p1         (dout[9]),
      .p2         (dout[8]),
      .n1         (dout[7]),
      .n2         (dout[6]),
      .dis        (dout[5]),
      .cal_done   (dout[4]),
      .busy       (dout[3]),
      .hv_en      (dout[2]),
      .byp        (dout[1]),
      .pump_en    (dout[0])
  );

endmodule
