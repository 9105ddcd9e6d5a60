`timescale 1ns / 1ps

module bandcal_reset_tb;

  logic clk = 0;
  logic pd;
  logic ref_ok;
  logic cmp;
  logic outside;
  logic above;
  logic [1:0] tune_test;
  logic [4:0] code;
  logic hold, az, done, awake;
  logic [1:0] preset;
  bit clock_on = 1;

  bandcal dut (
    .clk(clk), .pd(pd), .ref_ok(ref_ok), .cmp(cmp), .outside(outside), .above(above),
    .tune_test(tune_test),
    .code(code), .hold(hold), .preset(preset), .az(az), .done(done), .awake(awake)
  );

  always
    if (clock_on)
      #250 clk = !clk;
    else
      #10;

  // every output bit that is ever unknown once pd has been asserted
  logic [10:0] unknown = '0;
  bit checking = 0;

  task automatic sample();
    logic [10:0] outputs = {awake, done, az, preset, hold, code};
    for (int i = 0; i < 11; i++)
      if (outputs[i] === 1'bx || outputs[i] === 1'bz)
        unknown[i] = 1'b1;
  endtask

  always @(negedge clk)
    if (checking)
      sample();

  // the comparator's output is only defined while it evaluates
  always @(negedge clk)
    if (checking && pd === 1'b0)
      cmp <= az === 1'b0 ? $urandom_range(1) : 1'bx;

  initial begin
    // power-up: no input driven, clock running
    pd = 1'bz;
    ref_ok = 1'bz;
    cmp = 1'bz;
    outside = 1'bz;
    above = 1'bz;
    tune_test = 2'bzz;
    #2000;

    // pd with every other input unknown or undriven
    pd = 1;
    ref_ok = 1'bx;
    cmp = 1'bx;
    outside = 1'bx;
    above = 1'bx;
    #1;
    checking = 1;
    sample();
    #2000;

    // release and calibrate
    ref_ok = 1;
    outside = 0;
    above = 0;
    tune_test = 0;
    #300 pd = 0;
    wait (done === 1'b1);
    repeat (20) @(posedge clk);

    // pd again with the clock gated and then with the clock stopped
    pd = 1;
    ref_ok = 1'bx;
    outside = 1'bx;
    above = 1'bx;
    #1 sample();
    #1000;
    clock_on = 0;
    pd = 0;
    #1000;
    pd = 1;
    #1 sample();
    #1000 sample();

    $display("unknown_outputs = %0d", $countones(unknown));
    $finish(0);
  end

  initial begin
    #1ms;
    $display("fail: reset test timed out");
    $finish(0);
  end

endmodule
