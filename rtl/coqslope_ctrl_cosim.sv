// Single-vector wrapper of coqslope_ctrl for co-simulation in ngspice.
module coqslope_ctrl_cosim (
  input  logic [3:0]  pins_in,   // clk rst_n pd dec
  output logic [14:0] pins_out   // cf_short sig_sum rd_sum cmp_en busy drdy ovr dout[7:0]
);

  // The ports of the top module are reordered when it is verilated, and
  // d_cosim maps the instance's nodes by position, so every pin travels in
  // these two vectors.
  coqslope_ctrl ctrl (
    .clk      (pins_in[3]),
    .rst_n    (pins_in[2]),
    .pd       (pins_in[1]),
    .dec      (pins_in[0]),
    .cf_short (pins_out[14]),
    .sig_sum  (pins_out[13]),
    .rd_sum   (pins_out[12]),
    .cmp_en   (pins_out[11]),
    .busy     (pins_out[10]),
    .drdy     (pins_out[9]),
    .ovr      (pins_out[8]),
    .dout     (pins_out[7:0])
  );

endmodule
