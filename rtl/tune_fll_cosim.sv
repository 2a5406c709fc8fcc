// ----------------------------------------------------------------------------
// tune_fll_cosim.sv  tune_fll with one input and one output vector
// ----------------------------------------------------------------------------
// d_cosim maps ports by position, so the pins travel as one vector each way:
// din = {tune_auto, rstn, mclk, refclk}, dout = {locked, code}.

`timescale 1ns / 1ps

module tune_fll_cosim #(
  parameter int TARGET = 230
) (
  input  logic [3:0] din,
  output logic [9:0] dout
);

  tune_fll #(.TARGET(TARGET)) fll (
    .refclk   (din[0]),
    .mclk     (din[1]),
    .rstn     (din[2]),
    .tune_auto(din[3]),
    .code     (dout[8:0]),
    .locked   (dout[9])
  );

endmodule
