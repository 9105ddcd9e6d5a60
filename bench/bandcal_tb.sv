`timescale 1ns / 1ps

module bandcal_tb;

  // replica: node capacitance over its base is 1 + UNIT x code (4.7:1 over the bank),
  // f0 = strength x current / capacitance, current in units of Ical
  localparam real UNIT = 0.1194;
  localparam real FLOOR = 1.0 / 1.4;
  localparam real CEILING = 1.4;
  localparam real LOOP_TAU = 5000.0;
  localparam int NONE = 99;

  logic clk = 0;
  logic pd = 0;
  logic ref_ok = 0;
  logic cmp = 0;
  logic outside = 0;
  logic above = 0;
  logic [1:0] tune_test = 0;
  logic [4:0] code;
  logic hold, az, done, awake;
  logic [1:0] preset;

  bandcal dut (
    .clk(clk), .pd(pd), .ref_ok(ref_ok), .cmp(cmp), .outside(outside), .above(above),
    .tune_test(tune_test),
    .code(code), .hold(hold), .preset(preset), .az(az), .done(done), .awake(awake)
  );

  real fref = 2.0e6;
  real strength = 4.3e6;
  real current = 1.0;
  bit clock_on = 1;
  bit outside_forced = 0;
  int flip_at = NONE;
  int decision = -1;
  int failures = 0;
  int cycle = 0;
  int decided_at [5];

  function automatic real capacitance(int n);
    return 1.0 + UNIT * n;
  endfunction

  function automatic real resonance(int n, real tail);
    return strength * tail / capacitance(n);
  endfunction

  function automatic int ideal_code();
    for (int n = 31; n > 0; n--)
      if (resonance(n, 1.0) > fref)
        return n;
    return 0;
  endfunction

  function automatic real window(int n);
    return n < 31 ? capacitance(n + 1) / capacitance(n) : capacitance(31) / capacitance(30);
  endfunction

  task automatic fail(string what);
    failures++;
    $display("fail at %0.2f us: %s", $realtime / 1000.0, what);
  endtask

  // reference, squared up
  always
    if (clock_on) begin
      #(0.5e9 / fref) clk = 1;
      #(0.5e9 / fref) clk = 0;
    end else
      #10;

  // replica, fine loop, window comparator and clocked comparator, evaluated mid-period
  logic [4:0] code_last = 0;
  logic hold_last = 0, az_last = 1, pd_seen = 0;

  always @(posedge pd)
    pd_seen = 1;

  always @(negedge clk) begin
    real wanted;
    bit sign;

    if (done && hold)
      fail("done with vtune still held");
    if (!az && (!hold || done) && !(done && (code == 0 || code == 31) && outside))
      fail("comparator evaluating outside the search or a rest beyond an end code");
    if (hold && preset != 0 && tune_test == 0)
      fail("vtune preset away from vcal in normal operation");
    if (code !== code_last && hold && hold_last && !pd_seen && az_last)
      fail($sformatf("code moved from %b to %b during auto-zero", code_last, code));

    cycle++;
    if (az_last && !az) begin
      decision++;
      if (decision >= 0 && decision < 5)
        decided_at[decision] = cycle;
    end
    code_last = code;
    hold_last = hold;
    az_last = az;
    pd_seen = pd;

    if (hold)
      current = preset == 2'd1 ? FLOOR : preset == 2'd2 ? CEILING : 1.0;
    else begin
      wanted = fref * capacitance(code) / strength;
      wanted = wanted < FLOOR ? FLOOR : wanted > CEILING ? CEILING : wanted;
      current += (wanted - current) * (1.0e9 / fref) / LOOP_TAU;
    end
    outside <= outside_forced || current > window(code) || current < 1.0 / window(code);
    above <= current > window(code);

    // while auto-zeroing, or with no reference, the comparator gives the wrong answer
    sign = resonance(code, current) > fref;
    cmp <= (az || !ref_ok) ? !sign : sign ^ (decision == flip_at);
  end

  // gated clock activity
  int gated_edges = 0;
  always @(posedge dut.gclk)
    gated_edges++;

  task automatic cycles(int n);
    repeat (n) @(posedge clk);
  endtask

  task automatic place(int target, real reference);
    fref = reference;
    strength = target < 31 ? reference * $sqrt(capacitance(target) * capacitance(target + 1))
                           : reference * capacitance(31) * 1.02;
  endtask

  task automatic power_up();
    decision = -1;
    pd = 1;
    #300;
    pd = 0;
  endtask

  task automatic wait_done(string name);
    int count = 0;
    while (!done && count < 400) begin
      @(posedge clk);
      count++;
    end
    #1;
    if (!done)
      fail($sformatf("%s: no done after %0d cycles", name, count));
  endtask

  task automatic check_code(string name, int expected);
    if (code !== expected)
      fail($sformatf("%s: code %0d, expected %0d", name, code, expected));
  endtask

  task automatic check_reset(string name);
    if (code !== 5'b10000 || hold !== 1 || preset !== 0 || az !== 1 || done !== 0)
      fail($sformatf("%s: not in reset (code %b hold %b preset %0d az %b done %b)",
                     name, code, hold, preset, az, done));
  endtask

  function automatic int bit_wait(int position);
    case (position)
      4: return dut.WAIT_BIT4;
      3: return dut.WAIT_BIT3;
      2: return dut.WAIT_BIT2;
      1: return dut.WAIT_BIT1;
      default: return dut.WAIT_BIT0;
    endcase
  endfunction

  task automatic check_waits(string name);
    for (int j = 1; j < 5; j++)
      if (decided_at[j] - decided_at[j - 1] != bit_wait(4 - j))
        fail($sformatf("%s: bit %0d decided after %0d cycles, not %0d",
                       name, 4 - j, decided_at[j] - decided_at[j - 1], bit_wait(4 - j)));
  endtask

  task automatic check_gated(string name);
    int start = gated_edges;
    cycles(20);
    if (gated_edges != start)
      fail($sformatf("%s: clock still running after calibration (%0d edges)", name, gated_edges - start));
    if (awake !== 1'b0)
      fail($sformatf("%s: reference squarer still on after calibration", name));
  endtask

  // cycles until done falls, at most 200
  task automatic cycles_to_recalibration(output int count);
    count = 0;
    while (done && count < 200) begin
      @(posedge clk);
      count++;
    end
  endtask

  // no calibration for a number of cycles
  task automatic check_settled(string name, int length);
    int count = 0;
    repeat (length) begin
      @(negedge clk);
      if (!done || hold)
        count++;
    end
    if (count)
      fail($sformatf("%s: recalibrated (%0d cycles out of lock)", name, count));
  endtask

  task automatic wait_rest(string name, int target);
    int count = 0;
    while (!(done && code == target && outside) && count < 2000) begin
      @(negedge clk);
      count++;
    end
    if (count >= 2000)
      fail($sformatf("%s: code %0d, not resting beyond code %0d", name, code, target));
  endtask

  initial begin
    int target, trial, expected, count, edges;

    ref_ok = 1;
    cycles(3);

    // every code, ideal comparator, reference over its range
    for (int t = 0; t < 32; t++) begin
      place(t, 1.8e6 + 0.4e6 * t / 31);
      if (ideal_code() != t)
        fail($sformatf("bench: target %0d placed at %0d", t, ideal_code()));
      power_up();
      wait_done($sformatf("sweep %0d", t));
      check_code($sformatf("sweep %0d", t), t);
      if (decision != 4)
        fail($sformatf("sweep %0d: %0d decisions", t, decision + 1));
      else
        check_waits($sformatf("sweep %0d", t));
    end

    // one wrong decision at a trial next to the target
    for (int t = 0; t < 32; t++)
      for (int j = 0; j < 5; j++) begin
        trial = (t & ~((1 << (5 - j)) - 1) & 31) | (1 << (4 - j));
        if (trial != t && trial != t + 1)
          continue;
        place(t, 2.0e6);
        flip_at = j;
        power_up();
        wait_done($sformatf("error at decision %0d, target %0d", j, t));
        if (code > t + 1 || code + 1 < t)
          fail($sformatf("error at decision %0d, target %0d: code %0d", j, t, code));
        flip_at = NONE;
      end

    // reference absent with the limiter's output toggling, then present
    place(9, 1.9e6);
    ref_ok = 0;
    power_up();
    count = 0;
    repeat (60) begin
      @(negedge clk);
      if (!az || code !== 5'b10000 || !hold || done)
        count++;
    end
    if (count)
      fail($sformatf("reference absent: search ran in %0d of 60 cycles", count));
    ref_ok = 1;
    count = 0;
    while (az && count < 100) begin
      @(posedge clk);
      count++;
      #1;
    end
    // two cycles to synchronise ref_ok, the start wait, then the first bit's wait
    expected = 2 + dut.START_CYCLES + dut.WAIT_BIT4 - dut.DECIDE_CYCLES;
    if (count != expected)
      fail($sformatf("reference present: first decision %0d cycles after ref_ok, expected %0d",
                     count, expected));
    wait_done("reference absent, toggling");
    check_code("reference absent, toggling", 9);

    // reference absent and no clock, then present
    place(22, 2.1e6);
    clock_on = 0;
    ref_ok = 0;
    power_up();
    #20000;
    check_reset("reference absent, no clock");
    clock_on = 1;
    cycles(4);
    ref_ok = 1;
    wait_done("reference absent, no clock");
    check_code("reference absent, no clock", 22);

    // reference lost after two decisions, first toggling, then stopped
    place(19, 2.0e6);
    power_up();
    wait (decision == 1 && az);
    ref_ok = 0;
    cycles(3);
    expected = code;
    count = 0;
    repeat (40) begin
      @(negedge clk);
      if (!az || code !== expected)
        count++;
    end
    if (count)
      fail($sformatf("reference lost: search ran in %0d of 40 cycles", count));
    clock_on = 0;
    #10000;
    clock_on = 1;
    cycles(4);
    ref_ok = 1;
    wait_done("reference lost");
    check_code("reference lost", 19);

    // pd during the search, then another target
    place(5, 2.0e6);
    power_up();
    wait (decision == 2);
    #1 pd = 1;
    #1 check_reset("pd during search");
    place(27, 2.0e6);
    #300 pd = 0;
    wait_done("pd during search");
    check_code("pd during search", 27);

    // reference stepped from 1.8 to 2.2 MHz while locked
    place(20, 1.8e6);
    power_up();
    wait_done("locked at 1.8 MHz");
    check_code("locked at 1.8 MHz", 20);
    cycles(100);
    if (outside)
      fail("locked at 1.8 MHz: vtune outside the window");
    check_gated("locked at 1.8 MHz");
    fref = 2.2e6;
    expected = ideal_code();
    if (expected > 18)
      fail($sformatf("bench: 2.2 MHz target %0d is within a step", expected));
    wait (outside);
    cycles_to_recalibration(count);
    if (count < dut.WINDOW_CYCLES || count > dut.WINDOW_CYCLES + 4)
      fail($sformatf("reference step: recalibration after %0d cycles outside", count));
    #1 check_reset("reference step, recalibration");
    wait_done("reference step");
    check_code("reference step", expected);
    cycles(150);
    if (!done || outside)
      fail("reference step: not settled in the window after recalibration");
    check_gated("reference step");

    // vtune outside briefly, twice, with a gap
    edges = gated_edges;
    outside_forced = 1;
    @(negedge clk);
    #1;
    if (awake !== 1'b1)
      fail("brief outside: reference squarer not woken");
    cycles(40);
    outside_forced = 0;
    cycles(5);
    if (gated_edges - edges < 30)
      fail($sformatf("brief outside: clock woke for %0d edges only", gated_edges - edges));
    outside_forced = 1;
    cycles(40);
    outside_forced = 0;
    count = 0;
    repeat (150) begin
      @(negedge clk);
      if (!done || hold || code !== expected)
        count++;
    end
    if (count)
      fail($sformatf("brief outside: recalibrated (%0d cycles out of lock)", count));
    check_gated("brief outside");

    // floor and ceiling release in test
    for (int mode = 1; mode <= 2; mode++) begin
      place(12, 2.0e6);
      tune_test = mode;
      power_up();
      count = 0;
      while (!done) begin
        @(negedge clk);
        if (hold && preset == mode)
          count++;
      end
      check_code($sformatf("tune_test %0d", mode), 12);
      if (count != dut.PRESET_CYCLES)
        fail($sformatf("tune_test %0d: preset for %0d cycles", mode, count));
      #1;
      if (!outside)
        fail($sformatf("tune_test %0d: vtune not at the end of its range at release", mode));
      check_settled($sformatf("tune_test %0d, after release", mode), 150);
      if (outside)
        fail($sformatf("tune_test %0d: fine loop not in the window", mode));
      check_gated($sformatf("tune_test %0d", mode));
      tune_test = 0;
    end

    // reference beyond either end of the range, then back
    for (int side = 0; side < 2; side++) begin
      place(12, 2.0e6);
      power_up();
      wait_done($sformatf("end %0d, locked", side));
      check_code($sformatf("end %0d, locked", side), 12);
      target = side == 0 ? 0 : 31;
      fref = side == 0 ? resonance(0, CEILING) * 1.5 : resonance(31, FLOOR) / 1.5;
      wait_rest($sformatf("end %0d", side), target);
      check_settled($sformatf("end %0d, beyond the end code", side), 300);
      fref = 2.0e6;
      cycles_to_recalibration(count);
      if (count > dut.POLL_CYCLES + 1)
        fail($sformatf("end %0d: recalibration %0d cycles after the reference's return", side, count));
      wait_done($sformatf("end %0d, back", side));
      check_code($sformatf("end %0d, back", side), 12);
    end

    // resting at the top code, then a reference within its window
    fref = resonance(0, CEILING) * 1.5;
    wait_rest("end, back within", 0);
    fref = resonance(0, 1.0);
    wait (!done);
    wait_done("end, back within");
    check_code("end, back within", ideal_code());
    check_settled("end, back within, after the calibration", 300);
    if (outside)
      fail("end, back within: fine loop not in the window");
    check_gated("end, back within");

    $display("failures = %0d", failures);
    $finish(0);
  end

  initial begin
    #50ms;
    fail("bench timed out");
    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
