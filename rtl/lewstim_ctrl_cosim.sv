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
//   0      din[17]    cmp
//   1-6    din[16:11] amp[5:0]
//   7-14   din[10:3]  width[7:0]
//   15     din[2]     pulse
//   16     din[1]     rst_n
//   17     din[0]     clk
//
// Output vector dout, in ngspice node order:
//
//   node   bit         signal
//   0-4    dout[22:18] trim[4:0]
//   5      dout[17]    half
//   6      dout[16]    cal_active
//   7      dout[15]    cmp_rst
//   8      dout[14]    cmp_clk
//   9-14   dout[13:8]  code[5:0]
//   15     dout[7]     sink_en
//   16     dout[6]     p1
//   17     dout[5]     p2
//   18     dout[4]     n1
//   19     dout[3]     n2
//   20     dout[2]     dis
//   21     dout[1]     cal_done
//   22     dout[0]     busy

module lewstim_ctrl_cosim (
    input  logic [17:0] din,
    output logic [22:0] dout
);

  lewstim_ctrl core (
      .clk        (din[0]),
      .rst_n      (din[1]),
      .pulse      (din[2]),
      .width      (din[10:3]),
      .amp        (din[16:11]),
      .cmp        (din[17]),
      .trim       (dout[22:18]),
      .half       (dout[17]),
      .cal_active (dout[16]),
      .cmp_rst    (dout[15]),
      .cmp_clk    (dout[14]),
      .code       (dout[13:8]),
      .sink_en    (dout[7]),
      .p1         (dout[6]),
      .p2         (dout[5]),
      .n1         (dout[4]),
      .n2         (dout[3]),
      .dis        (dout[2]),
      .cal_done   (dout[1]),
      .busy       (dout[0])
  );

endmodule
