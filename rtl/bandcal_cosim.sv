`timescale 1ns / 1ps

module bandcal_cosim (
  input  logic [7:0] din,
  output logic [10:0] dout
);

  bandcal dut (
    .clk(din[0]),
    .pd(din[1]),
    .ref_ok(din[2]),
    .cmp(din[3]),
    .outside(din[4]),
    .above(din[7]),
    .tune_test(din[6:5]),
    .code(dout[4:0]),
    .hold(dout[5]),
    .preset(dout[7:6]),
    .az(dout[8]),
    .done(dout[9]),
    .awake(dout[10])
  );

endmodule
