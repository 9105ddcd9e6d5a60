`timescale 1ns / 1ps

module bandcal #(
  // bias start-up, about 2 us even at 2.2 MHz
  parameter int START_CYCLES = 5,
  // settling per trial; 37 cycles, 18.5 us at 2 MHz, in all
  // The first trial settles through the start wait. A later trial next to the answer starts from
  // the detector's opposite full scale, and at tt, 85 C its output had not crossed zero 2.5 us into
  // the trial (function_lvt), which left the code one step low.
  parameter int WAIT_BIT4 = 5,
  parameter int WAIT_BIT3 = 8,
  parameter int WAIT_BIT2 = 8,
  parameter int WAIT_BIT1 = 8,
  parameter int WAIT_BIT0 = 8,
  // comparator evaluation after auto-zero, one reference period
  parameter int DECIDE_CYCLES = 1,
  // vtune held at the floor or ceiling in tune_test, long enough for the loop filter to reach it
  parameter int PRESET_CYCLES = 4,
  // vtune outside the window for longer than the fine loop's 20 us acquisition at 2.2 MHz
  parameter int WINDOW_CYCLES = 64,
  // comparator reads while resting beyond an end code, as long as the shortest bit's wait
  parameter int POLL_CYCLES = 5
) (
  input  logic       clk,
  input  logic       pd,
  input  logic       ref_ok,
  input  logic       cmp,
  input  logic       outside,
  input  logic       above,
  input  logic [1:0] tune_test,
  output logic [4:0] code,
  output logic       hold,
  output logic [1:0] preset,
  output logic       az,
  output logic       done,
  output logic       awake
);

  function automatic int larger(int a, int b);
    return a > b ? a : b;
  endfunction

  localparam int LONGEST = larger(
    larger(larger(START_CYCLES, WINDOW_CYCLES), larger(PRESET_CYCLES, POLL_CYCLES)),
    larger(larger(WAIT_BIT4, WAIT_BIT3), larger(larger(WAIT_BIT2, WAIT_BIT1), WAIT_BIT0)));
  localparam int COUNT_BITS = $clog2(LONGEST + 1);

  typedef enum logic [1:0] {START, SEARCH, PRESET, IDLE} state_t;

  state_t state, state_next;
  logic [2:0] step, step_next;
  logic [COUNT_BITS-1:0] count, count_next;
  logic [4:0] code_next;
  logic hold_next, done_next;
  logic [1:0] preset_next;
  logic [1:0] reset_sync, reference_sync, outside_sync, above_sync;
  logic reset_n, reference, outside_steady, above_steady, outside_seen;
  logic beyond_end, rested, rested_next, returned;
  logic enable, enable_latched, gclk;

  // clock gate
  // outside enters the gate without synchronisation so that it can wake a stopped clock; the
  // flops see it only through outside_sync.
  assign enable = state != IDLE || outside || outside_seen;

  always_latch
    if (!clk)
      enable_latched <= enable;

  assign gclk = clk & enable_latched;

  // The reference squarer, which makes clk, runs only while the gate is open, because once locked
  // its edges reach the output and the comparator. outside starts it again, since it opens the gate.
  assign awake = enable;

  // synchronisers
  always_ff @(posedge gclk or posedge pd)
    if (pd)
      reset_sync <= '0;
    else
      reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  always_ff @(posedge gclk or negedge reset_n)
    if (!reset_n) begin
      reference_sync <= '0;
      outside_sync <= '0;
      above_sync <= '0;
    end else begin
      reference_sync <= {reference_sync[0], ref_ok};
      outside_sync <= {outside_sync[0], outside};
      above_sync <= {above_sync[0], above};
    end

  assign reference = reference_sync[1];
  assign outside_steady = outside_sync[1];
  assign above_steady = above_sync[1];
  assign outside_seen = |outside_sync || count != 0 || rested;

  // end codes
  // Above the window at the top code (0), or below it at the bottom code (31), no other code comes
  // nearer, so vtune rests there and the window count does not run. The comparator is read every
  // POLL_CYCLES instead. When the replica turns to the other side of the reference, or vtune leaves
  // that place, the reference has come back into the range and a new calibration starts at once.
  // vtune alone would take 6 to 8 us to come down from the rail to the window.
  assign beyond_end = outside_steady && (above_steady ? code == 5'd0 : code == 5'd31);
  assign returned = !beyond_end || (count == POLL_CYCLES - 1 && cmp == (code == 5'd0));

  // wait of the bit on trial
  function automatic int wait_cycles(logic [2:0] bit_index);
    case (bit_index)
      3'd4: return WAIT_BIT4;
      3'd3: return WAIT_BIT3;
      3'd2: return WAIT_BIT2;
      3'd1: return WAIT_BIT1;
      default: return WAIT_BIT0;
    endcase
  endfunction

  // sequence
  always_comb begin
    state_next = state;
    step_next = step;
    count_next = count + 1'b1;
    code_next = code;
    hold_next = hold;
    preset_next = preset;
    done_next = done;
    rested_next = rested;

    case (state)
      START:
        if (!reference)
          count_next = '0;
        else if (count == START_CYCLES - 1) begin
          state_next = SEARCH;
          count_next = '0;
        end

      SEARCH:
        if (!reference)
          count_next = '0;
        else if (count == wait_cycles(step) - 1) begin
          code_next[step] = cmp;
          count_next = '0;
          if (step != 0) begin
            code_next[step - 1] = 1'b1;
            step_next = step - 1'b1;
          end else if (tune_test == 2'd1 || tune_test == 2'd2) begin
            state_next = PRESET;
            preset_next = tune_test;
          end else begin
            state_next = IDLE;
            hold_next = 1'b0;
            done_next = 1'b1;
          end
        end

      PRESET:
        if (count == PRESET_CYCLES - 1) begin
          state_next = IDLE;
          count_next = '0;
          hold_next = 1'b0;
          done_next = 1'b1;
        end

      IDLE:
        if (rested ? returned : outside_steady && count == WINDOW_CYCLES - 1) begin
          state_next = START;
          step_next = 3'd4;
          count_next = '0;
          code_next = 5'b10000;
          hold_next = 1'b1;
          preset_next = 2'd0;
          done_next = 1'b0;
          rested_next = 1'b0;
        end else if (beyond_end) begin
          rested_next = 1'b1;
          if (!rested || count >= POLL_CYCLES - 1)
            count_next = '0;
        end else if (!outside_steady)
          count_next = '0;
    endcase
  end

  always_ff @(posedge gclk or negedge reset_n)
    if (!reset_n) begin
      state <= START;
      step <= 3'd4;
      count <= '0;
      code <= 5'b10000;
      hold <= 1'b1;
      preset <= 2'd0;
      az <= 1'b1;
      done <= 1'b0;
      rested <= 1'b0;
    end else begin
      state <= state_next;
      step <= step_next;
      count <= count_next;
      code <= code_next;
      hold <= hold_next;
      preset <= preset_next;
      done <= done_next;
      rested <= rested_next;
      // az is registered so that no decoding glitch reaches the comparator's switches
      az <= !(state_next == SEARCH && count_next >= wait_cycles(step_next) - DECIDE_CYCLES ||
              state_next == IDLE && rested_next && count_next >= POLL_CYCLES - DECIDE_CYCLES);
    end

endmodule
