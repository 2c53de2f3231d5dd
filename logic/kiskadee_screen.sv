// Retention-screen sequencer

module kiskadee_screen (
  input  logic clk, rst_n,
  input  logic start,
  input  logic [19:0] pause_cycles,
  input  logic [3:0] tap_low, tap_high,
  input  logic [3:0] pass_enable,
  output logic busy, done,
  output logic WE, output logic [3:0] WA, output logic [15:0] D,
  output logic RE, output logic [3:0] RA, output logic PRE, SAE, output logic [3:0] TAP,
  input  logic [15:0] Q,
  output logic [79:0] fail_above, fail_below
);

  localparam logic [3:0] K_PIN = 4'd13;
  localparam logic [19:0] MIN_PAUSE = 20'd128;
  localparam logic [19:0] END_HOLD = 20'd127;

  typedef enum logic [2:0] {IDLE, SELECT, WRITE, PAUSE, READ, HOLD} state_type;

  state_type state;
  logic [2:0] phase;
  logic [3:0] row;
  logic [3:0] step;
  logic [1:0] pass;
  logic [19:0] count;
  logic [4:1] borrow, borrow_next, part_zero;
  logic count_ending, enabled_next, load_pause, load_hold;
  logic [1:0] reset_sync;
  logic reset_n;

  // WA and D half a clock early, for the falling-edge registers to copy
  logic [3:0] stage_address;
  logic [1:0] stage_data;

  // synchronise reset release
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // tap order outward from K_PIN: 13, 14, 12, 15, 11, then down to 0
  function automatic logic [3:0] tap_at(input logic [3:0] position);
    case (position)
      4'd0: tap_at = 4'd13;
      4'd1: tap_at = 4'd14;
      4'd2: tap_at = 4'd12;
      4'd3: tap_at = 4'd15;
      4'd4: tap_at = 4'd11;
      default: tap_at = 4'd15 - position;
    endcase
  endfunction

  // checkerboard row, or its inverse, as the data of the even and the odd columns
  function automatic logic [1:0] pattern(input logic [3:0] row_index, input logic inverse);
    pattern = (row_index[0] ^ inverse) ? 2'b10 : 2'b01;
  endfunction

  // pause and end-hold counter in 4-bit parts
  // Part k decrements when every part below it is zero. That condition is registered a clock ahead
  // in borrow[k], because a 20-bit borrow chain is too slow at the slow corner.
  function automatic logic [19:0] decremented(input logic [19:0] value, input logic [4:1] borrows);
    decremented[3:0] = value[3:0] - 4'd1;
    for (int k = 1; k < 5; k++)
      decremented[4*k +: 4] = borrows[k] ? value[4*k +: 4] - 4'd1 : value[4*k +: 4];
  endfunction

  // parts below k all zero in the value given
  function automatic logic [4:1] zero_below(input logic [19:0] value);
    for (int k = 1; k < 5; k++)
      zero_below[k] = (value & ((20'd1 << (4 * k)) - 20'd1)) == 20'd0;
  endfunction

  // parts 1 to 4 each zero in the value given
  function automatic logic [4:1] parts_zero(input logic [19:0] value);
    for (int k = 1; k < 5; k++)
      parts_zero[k] = value[4*k +: 4] == 4'd0;
  endfunction

  // parts 1 to 4 each zero one decrement after the value given
  function automatic logic [4:1] parts_zero_next(input logic [19:0] value, input logic [4:1] borrows);
    for (int k = 1; k < 5; k++)
      parts_zero_next[k] = value[4*k +: 4] == (borrows[k] ? 4'd1 : 4'd0);
  endfunction

  // parts below k all zero one decrement after the count, from the registered part_zero
  // Each part's zero flag is registered with the count, so the flags need no 20-bit compare.
  function automatic logic [4:1] zero_below_next(input logic [3:0] lowest, input logic [4:1] zeros);
    zero_below_next[1] = lowest == 4'd1;
    for (int k = 2; k < 5; k++)
      zero_below_next[k] = zero_below_next[k-1] && zeros[k-1];
  endfunction

  // current tap and pass
  logic [3:0] tap;
  logic enabled, last, inverse;
  logic [15:0] expected, mismatch;
  logic [19:0] pause_length;

  assign tap = tap_at(step);
  assign enabled = pass_enable[pass] && tap >= tap_low && tap <= tap_high;
  assign last = step == 4'd15 && pass == 2'd3;
  assign inverse = pass[1];
  assign expected = {8{pattern(row, inverse)}};
  assign pause_length = (pause_cycles < MIN_PAUSE) ? MIN_PAUSE : pause_cycles;
  assign borrow_next = zero_below_next(count[3:0], part_zero);

  // compare Q with the data written
  // Only a bit identical to the data passes, so in simulation an unknown Q takes the default and
  // counts as a failure, as a decided wrong bit does; the gates are the same XOR.
  always_comb
    for (int column = 0; column < 16; column++)
      case (Q[column])
        expected[column]: mismatch[column] = 1'b0;
        default: mismatch[column] = 1'b1;
      endcase

  // count the pause and the end hold; the counter runs freely between its loads
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      count <= 20'd0;
      borrow <= 4'b0000;
      part_zero <= 4'b1111;
      count_ending <= 1'b0;
    end else if (load_pause) begin
      count <= pause_length;
      borrow <= zero_below(pause_length);
      part_zero <= parts_zero(pause_length);
      count_ending <= 1'b0;
    end else if (load_hold) begin
      count <= END_HOLD;
      borrow <= zero_below(END_HOLD);
      part_zero <= parts_zero(END_HOLD);
      count_ending <= 1'b0;
    end else begin
      count <= decremented(count, borrow);
      borrow <= borrow_next;
      part_zero <= parts_zero_next(count, borrow);
      count_ending <= borrow_next[4] && part_zero[4];
    end
  end

  // sequence passes, taps, writes, pause and reads
  // Each step's decision is registered a clock ahead (enabled_next, load_pause, load_hold,
  // count_ending) to keep the paths short at the slow corner.
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      state <= IDLE;
      phase <= 3'd0;
      row <= 4'd0;
      step <= 4'd0;
      pass <= 2'd0;
      enabled_next <= 1'b0;
      load_pause <= 1'b0;
      load_hold <= 1'b0;
      stage_address <= 4'd0;
      stage_data <= 2'b00;
      busy <= 1'b0;
      done <= 1'b0;
      WE <= 1'b0;
      RE <= 1'b0;
      RA <= 4'd0;
      PRE <= 1'b1;
      SAE <= 1'b0;
      TAP <= K_PIN;
    end else begin
      load_pause <= 1'b0;
      load_hold <= 1'b0;
      case (state)
        IDLE:
          if (start) begin
            busy <= 1'b1;
            done <= 1'b0;
            step <= 4'd0;
            pass <= 2'd0;
            phase <= 3'd0;
            state <= SELECT;
          end

        // skip taps out of range and passes not enabled
        // Row 0 is staged for every candidate, so D may change while nothing is written or read.
        SELECT:
          if (phase == 3'd0) begin
            enabled_next <= enabled;
            load_hold <= !enabled && last;
            stage_address <= 4'd0;
            stage_data <= pattern(4'd0, inverse);
            phase <= 3'd1;
          end else if (enabled_next) begin
            row <= 4'd0;
            phase <= 3'd0;
            state <= WRITE;
          end else if (last) begin
            TAP <= K_PIN;
            state <= HOLD;
          end else begin
            {step, pass} <= {step, pass} + 6'd1;
            phase <= 3'd0;
          end

        // stage the next row's WA and D, or the pause value, for the falling edge after phase 4
        WRITE: begin
          phase <= (phase == 3'd4) ? 3'd0 : phase + 3'd1;
          if (phase == 3'd0) WE <= 1'b1;
          if (phase == 3'd2) WE <= 1'b0;
          if (phase == 3'd3) begin
            load_pause <= row == 4'd15;
            if (row == 4'd15) begin
              stage_data <= {2{pass[0]}};
            end else begin
              stage_address <= row + 4'd1;
              stage_data <= pattern(row + 4'd1, inverse);
            end
          end
          if (phase == 3'd4) begin
            row <= row + 4'd1;
            if (row == 4'd15) begin
              TAP <= tap;
              state <= PAUSE;
            end
          end
        end

        // the tap changes as the pause starts, so VREF has the whole pause to settle
        PAUSE:
          if (count_ending) begin
            PRE <= 1'b0;
            RA <= 4'd0;
            row <= 4'd0;
            phase <= 3'd0;
            state <= READ;
          end

        READ: begin
          phase <= (phase == 3'd4) ? 3'd0 : phase + 3'd1;
          if (phase == 3'd0) RE <= 1'b1;
          if (phase == 3'd1) SAE <= 1'b1;
          if (phase == 3'd2) RE <= 1'b0;
          if (phase == 3'd3) begin
            PRE <= 1'b1;
            SAE <= 1'b0;
            load_hold <= row == 4'd15 && last;
          end
          if (phase == 3'd4) begin
            row <= row + 4'd1;
            if (row != 4'd15) begin
              PRE <= 1'b0;
              RA <= row + 4'd1;
            end else if (last) begin
              TAP <= K_PIN;
              state <= HOLD;
            end else begin
              {step, pass} <= {step, pass} + 6'd1;
              phase <= 3'd0;
              state <= SELECT;
            end
          end
        end

        // keep busy while VREF settles back at K_PIN
        HOLD:
          if (count_ending) begin
            busy <= 1'b0;
            done <= 1'b1;
            state <= IDLE;
          end

        default: state <= IDLE;
      endcase
    end
  end

  // drive WA and D on the falling edge, a clock and a half ahead of WE
  always_ff @(negedge clk or negedge reset_n) begin
    if (!reset_n) begin
      WA <= 4'd0;
      D <= 16'h0000;
    end else begin
      WA <= stage_address;
      D <= {8{stage_data}};
    end
  end

  // record each column's first failing tap on each side of K_PIN
  // Taps are the outer loop and run outward, so the first failure found above K_PIN is the lowest
  // there and the first found below is the highest. Above K_PIN = 13 only taps 13 to 15 remain,
  // so that side keeps tap[1:0]. A tap register stays 0 until its column fails.
  logic [15:0] found_above, found_below, load_above, load_below, keep_above, keep_below;
  logic [1:0] above_low [16];
  logic [3:0] below_tap [16];
  logic clear, sample;

  assign clear = state == IDLE && start;
  assign sample = state == READ && phase == 3'd3;
  assign load_above = {16{sample && tap >= K_PIN}} & mismatch;
  assign load_below = {16{sample && tap <= K_PIN}} & mismatch;
  assign keep_above = found_above & ~{16{clear}};
  assign keep_below = found_below & ~{16{clear}};

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      found_above <= 16'h0000;
      found_below <= 16'h0000;
      for (int column = 0; column < 16; column++) begin
        above_low[column] <= 2'd0;
        below_tap[column] <= 4'd0;
      end
    end else begin
      found_above <= keep_above | load_above;
      found_below <= keep_below | load_below;
      for (int column = 0; column < 16; column++) begin
        if (!keep_above[column]) above_low[column] <= load_above[column] ? tap[1:0] : 2'd0;
        if (!keep_below[column]) below_tap[column] <= load_below[column] ? tap : 4'd0;
      end
    end
  end

  // 5-bit codes, 16 for no failure
  always_comb begin
    for (int column = 0; column < 16; column++) begin
      fail_above[5*column +: 5] = {!found_above[column], {2{found_above[column]}}, above_low[column]};
      fail_below[5*column +: 5] = {!found_below[column], below_tap[column]};
    end
  end

endmodule
