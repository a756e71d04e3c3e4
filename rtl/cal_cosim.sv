// Single-vector wrapper of the calibration controller for d_cosim.

`timescale 1ns/1ps

module cal_cosim (
  input  wire [9:0] pins_in,    // clk rst_n load meas dout trim_in[4:0], MSB first
  output wire [8:0] pins_out    // cal half int_rst cal_done trim[4:0], MSB first
);

  cal_ctrl controller (
    .clk      (pins_in[9]),
    .rst_n    (pins_in[8]),
    .load     (pins_in[7]),
    .meas     (pins_in[6]),
    .dout     (pins_in[5]),
    .trim_in  (pins_in[4:0]),
    .cal      (pins_out[8]),
    .half     (pins_out[7]),
    .int_rst  (pins_out[6]),
    .cal_done (pins_out[5]),
    .trim     (pins_out[4:0])
  );

endmodule
