// Retention-screen sequencer bench

`timescale 1ps/1ps

module screen_bench;

  `include "macro_params.svh"
  `include "bench_constants.svh"
  `include "equations.svh"

  // clock, pause and limits
  localparam real CLOCK_PERIOD = 4.0e-9;
  localparam int MIN_PAUSE = 128;
  localparam int MAIN_PAUSE = 1000;
  localparam int CYCLE = 5;
  localparam real MARGIN = 2.0e-3;
  // the sequencer's write pulse, which takes V_WRITE_1_SEQ and V_WRITE_0_SEQ
  localparam real WRITE_PULSE = 8.0e-9;
  localparam int REPORTED = 30;

  logic clk = 1'b0;
  logic rst_n;
  logic start = 1'b0;
  logic [19:0] pause_cycles = 20'd0;
  logic [3:0] tap_low = 4'd0, tap_high = 4'd15, pass_enable = 4'hF;
  logic busy, done, WE, RE, PRE, SAE;
  logic [3:0] WA, RA, TAP;
  logic [15:0] D, Q, macro_q;
  logic [79:0] fail_above, fail_below;

  int failures = 0;

  always #2000 clk = ~clk;

  kiskadee_screen sequencer (.*);

  kiskadee_model macro (.WE, .WA, .D, .RE, .RA, .PRE, .SAE, .TAP, .Q(macro_q));

  // injected reads: an unknown Q or the wrong bit in one column's read of one row at one tap
  // written holds each row's data as the pin monitor saw it. Q is overridden while TAP and RA name
  // the read, which covers the sequencer's sample of it.
  localparam int UNKNOWN = 0, WRONG = 1;
  localparam int INJECTIONS = 4;
  bit injecting = 1'b0;
  logic [15:0] written [16];
  int inject_kind [INJECTIONS], inject_column [INJECTIONS];
  logic [3:0] inject_tap [INJECTIONS], inject_row [INJECTIONS];

  always_comb begin
    Q = macro_q;
    if (injecting)
      for (int i = 0; i < INJECTIONS; i++)
        if (TAP === inject_tap[i] && RA === inject_row[i])
          Q[inject_column[i]] = (inject_kind[i] == UNKNOWN) ? 1'bx : !written[inject_row[i]][inject_column[i]];
  end

  task automatic fail(input string what);
    failures++;
    if (failures <= REPORTED) $display("bench: FAIL at %0t ps: %s", $time, what);
  endtask

  function automatic real now();
    return $realtime * 1.0e-12;
  endfunction

  // the macro's planted weaknesses, as the bench also keeps them
  real offset_one [256], offset_zero [256], drain_factor [256], charge_factor [256];

  // reference path: the shared equations, integrated over the storage level instead of time

  // current into a storage node, a planted leakage factor on its write device
  function automatic real reference_current(input real v_node, input real v_wbl, input real drain, input real charge);
    real device;
    device = write_device_current(v_node, v_wbl);
    return device * ((device > 0.0) ? charge : drain) + junction_current(v_node);
  endfunction

  // time from v_start to v_end by Simpson's rule on C_SN / current; -1 when the current stalls or turns
  function automatic real travel_time(input real v_start, input real v_end, input real v_wbl, input real drain,
                                      input real charge);
    localparam int INTERVALS = 100;
    real h, sum, current, first;
    h = (v_end - v_start) / INTERVALS;
    first = reference_current(v_start, v_wbl, drain, charge);
    sum = 0.0;
    for (int i = 0; i <= INTERVALS; i++) begin
      current = reference_current(v_start + i * h, v_wbl, drain, charge);
      if (current * first <= 0.0) return -1.0;
      sum += ((i == 0 || i == INTERVALS) ? 1.0 : (i % 2 ? 4.0 : 2.0)) / current;
    end
    return C_SN * sum * h / 3.0;
  endfunction

  // storage level after a hold of length hold with the write bitline fixed
  function automatic real level_after(input real v_start, input real v_wbl, input real hold, input real drain,
                                      input real charge);
    real current, low, high, middle, elapsed;
    current = reference_current(v_start, v_wbl, drain, charge);
    if (current == 0.0) return v_start;
    low = v_start;
    high = v_start + ((current > 0.0) ? 2.0 : -2.0);
    for (int i = 0; i < 36; i++) begin
      middle = 0.5 * (low + high);
      elapsed = travel_time(v_start, middle, v_wbl, drain, charge);
      if (elapsed >= 0.0 && elapsed < hold) low = middle;
      else high = middle;
    end
    return 0.5 * (low + high);
  endfunction

  // a cell's level as its pause starts: the sequencer's written level, its plant, the bitline's step
  function automatic real start_level(input bit data, input int address, input real v_wbl);
    real written;
    written = data ? V_WRITE_1_SEQ - offset_one[address] : V_WRITE_0_SEQ + offset_zero[address];
    return wbl_coupling(written, data ? VDD : 0.0, v_wbl);
  endfunction

  // storage level whose bitline meets reference; -1 when no level does
  function automatic real level_for_rbl(input real reference, input real others, input int ones);
    real low, high, middle;
    low = 0.0;
    high = VDD + 0.5;
    if (rbl_at_strobe(low, others, ones) <= reference || rbl_at_strobe(high, others, ones) >= reference) return -1.0;
    for (int i = 0; i < 50; i++) begin
      middle = 0.5 * (low + high);
      if (rbl_at_strobe(middle, others, ones) > reference) low = middle;
      else high = middle;
    end
    return 0.5 * (low + high);
  endfunction

  // planted weak bits: kind, row, column and tap position relative to K_PIN
  localparam int LOW_ONE = 0, HIGH_ZERO = 1, DRAINING = 2, CHARGING = 3;
  localparam int PLANTS = 8;
  int plant_kind [PLANTS], plant_row [PLANTS], plant_column [PLANTS];
  real plant_offset [PLANTS];

  task automatic plant_entry(input int i, input int kind, input int row, input int column, input real offset);
    plant_kind[i] = kind;
    plant_row[i] = row;
    plant_column[i] = column;
    plant_offset[i] = offset;
  endtask

  // leakage-weak bits sit in row 15, written last, so the pause value sets their bitline almost from the write
  task automatic plant_table();
    plant_entry(0, LOW_ONE, 2, 1, -2.5);
    plant_entry(1, LOW_ONE, 9, 1, -3.5);
    plant_entry(2, HIGH_ZERO, 6, 4, 1.5);
    plant_entry(3, LOW_ONE, 12, 7, 0.5);
    plant_entry(4, LOW_ONE, 4, 9, -1.5);
    plant_entry(5, HIGH_ZERO, 10, 9, 0.5);
    plant_entry(6, DRAINING, 15, 11, -4.5);
    plant_entry(7, CHARGING, 15, 14, -0.5);
  endtask

  // highest tap a healthy 1 reads wrong at and lowest a healthy 0 does, over both pause values
  int healthy_one_top, healthy_zero_bottom;

  task automatic healthy_taps(input real hold);
    real one, zero;
    healthy_one_top = -1;
    healthy_zero_bottom = 16;
    for (int d = 0; d < 2; d++) begin
      one = level_after(start_level(1'b1, 0, d ? VDD : 0.0), d ? VDD : 0.0, hold, 1.0, 1.0);
      zero = level_after(start_level(1'b0, 0, d ? VDD : 0.0), d ? VDD : 0.0, hold, 1.0, 1.0);
      for (int k = 0; k < 16; k++) begin
        if (reads_wrong(1'b1, rbl_at_strobe(one, one, 7), cref_at_strobe(tap_voltage(k)), 0.0) && k > healthy_one_top)
          healthy_one_top = k;
        if (reads_wrong(1'b0, rbl_at_strobe(zero, one, 8), cref_at_strobe(tap_voltage(k)), 0.0) && k < healthy_zero_bottom)
          healthy_zero_bottom = k;
      end
    end
  endtask

  // plant each weak bit so that, in the pass whose pause value pulls it the wrong way, its bitline sits
  // at its tap position after the main hold
  // Offsets and leakage factors are solved on the parameters; healthy 1s read wrong at the lowest taps,
  // so a plant must sit above them to be seen.
  task automatic plant(input real hold);
    int address;
    bit one;
    real x, v_wbl, others, target, v_start, v_read, low, high, middle, elapsed, landed;
    for (int i = 0; i < 256; i++) begin
      offset_one[i] = 0.0;
      offset_zero[i] = 0.0;
      drain_factor[i] = 1.0;
      charge_factor[i] = 1.0;
    end
    healthy_taps(hold);
    $display("bench: healthy 1s read wrong up to tap %0d, healthy 0s from tap %0d", healthy_one_top, healthy_zero_bottom);
    plant_table();
    for (int i = 0; i < PLANTS; i++) begin
      address = 16 * plant_row[i] + plant_column[i];
      one = plant_kind[i] == LOW_ONE || plant_kind[i] == DRAINING;
      x = PIN_K + plant_offset[i];
      if (x < 0.5) x = 0.5;
      if (x > 14.5) x = 14.5;
      if (one ? x < healthy_one_top + 1.0 : x > healthy_zero_bottom - 1.0)
        fail($sformatf("plant %0d at tap position %0.1f is hidden by healthy bits", i, x));
      v_wbl = one ? 0.0 : VDD;
      others = level_after(start_level(1'b1, 0, v_wbl), v_wbl, hold, 1.0, 1.0);
      target = level_for_rbl(cref_at_strobe(tap_voltage(x)), others, one ? 7 : 8);
      if (target < 0.0) fail($sformatf("plant %0d: no level reads at tap position %0.1f", i, x));
      case (plant_kind[i])
        // offsets: first guess without coupling and decay, then corrected by the level reached
        LOW_ONE: begin
          offset_one[address] = V_WRITE_1_SEQ - target;
          repeat (4) begin
            v_read = level_after(start_level(1'b1, address, v_wbl), v_wbl, hold, 1.0, 1.0);
            offset_one[address] += v_read - target;
          end
        end
        HIGH_ZERO: begin
          offset_zero[address] = target - V_WRITE_0_SEQ;
          repeat (4) begin
            v_read = level_after(start_level(1'b0, address, v_wbl), v_wbl, hold, 1.0, 1.0);
            offset_zero[address] += target - v_read;
          end
        end
        // leakage factors: bisect the natural log of the factor that takes the hold to reach the target
        DRAINING, CHARGING: begin
          v_start = start_level(one, address, v_wbl);
          low = 0.0;
          high = 100.0;
          for (int step = 0; step < 50; step++) begin
            middle = 0.5 * (low + high);
            elapsed = one ? travel_time(v_start, target, v_wbl, $exp(middle), 1.0)
                          : travel_time(v_start, target, v_wbl, 1.0, $exp(middle));
            if (elapsed < 0.0 || elapsed > hold) low = middle;
            else high = middle;
          end
          if (one) drain_factor[address] = $exp(high);
          else charge_factor[address] = $exp(high);
          if (low == 0.0 || high == 100.0)
            fail($sformatf("plant %0d: no leakage factor from 1 to e^100 reaches the level", i));
        end
      endcase
      if (offset_one[address] < 0.0 || offset_zero[address] < 0.0)
        fail($sformatf("plant %0d in row %0d column %0d cannot reach tap position %0.1f", i, plant_row[i],
                       plant_column[i], x));
      // check where it lands: within a quarter of a tap step of its position
      v_read = level_after(start_level(one, address, v_wbl), v_wbl, hold, drain_factor[address], charge_factor[address]);
      landed = rbl_at_strobe(v_read, others, one ? 7 : 8);
      if ((landed > cref_at_strobe(tap_voltage(x + 0.25))) || (landed < cref_at_strobe(tap_voltage(x - 0.25))))
        fail($sformatf("plant %0d: bitline %0.4f V, not at tap position %0.1f", i, landed, x));
      $display("bench: plant row %0d column %0d at tap position %0.1f: offsets %0.3f V and %0.3f V, factors %0.3g and %0.3g, bitline %0.4f V",
               plant_row[i], plant_column[i], x, offset_one[address], offset_zero[address], drain_factor[address],
               charge_factor[address], landed);
      macro.offset_one[address] = offset_one[address];
      macro.offset_zero[address] = offset_zero[address];
      macro.drain_factor[address] = drain_factor[address];
      macro.charge_factor[address] = charge_factor[address];
    end
  endtask

  // expected codes from the reference path: every enabled pass, every tap in range, every cell
  // A read whose bitline lies within MARGIN of the reference is not decided here; such reads count
  // as failures in the firm codes and as passes in the lenient ones, and a code between the two is
  // accepted.
  int firm_above [16], firm_below [16], lenient_above [16], lenient_below [16], undecided;

  function automatic int lowest_above(input int above, input int k);
    return (k >= PIN_K && k < above) ? k : above;
  endfunction

  function automatic int highest_below(input int below, input int k);
    return (k <= PIN_K && (below == 16 || k > below)) ? k : below;
  endfunction

  task automatic expect_codes(input int pause, input logic [3:0] low, input logic [3:0] high,
                              input logic [3:0] passes);
    real hold, v_wbl, rbl, cref, distance, others, healthy [2][2], v_read [16][16];
    bit stored [16][16], plain;
    int address, ones;
    hold = (CYCLE * 16 + (pause < MIN_PAUSE ? MIN_PAUSE : pause)) * CLOCK_PERIOD;
    undecided = 0;
    for (int column = 0; column < 16; column++) begin
      firm_above[column] = 16;
      firm_below[column] = 16;
      lenient_above[column] = 16;
      lenient_below[column] = 16;
    end
    for (int d = 0; d < 2; d++)
      for (int s = 0; s < 2; s++)
        healthy[d][s] = level_after(start_level(s, 0, d ? VDD : 0.0), d ? VDD : 0.0, hold, 1.0, 1.0);
    for (int pass = 0; pass < 4; pass++) if (passes[pass]) begin
      v_wbl = pass[0] ? VDD : 0.0;
      // every cell's level at its read
      for (int row = 0; row < 16; row++)
        for (int column = 0; column < 16; column++) begin
          address = 16 * row + column;
          stored[row][column] = ((row + column) % 2 == 0) ^ pass[1];
          plain = offset_one[address] == 0.0 && offset_zero[address] == 0.0 && drain_factor[address] == 1.0
                  && charge_factor[address] == 1.0;
          v_read[row][column] = plain ? healthy[pass[0]][stored[row][column]]
                                      : level_after(start_level(stored[row][column], address, v_wbl), v_wbl, hold,
                                                    drain_factor[address], charge_factor[address]);
        end
      // each read against each tap, the other rows' 1s in the column setting the bitline's floor
      for (int row = 0; row < 16; row++)
        for (int column = 0; column < 16; column++) begin
          ones = 0;
          others = 0.0;
          for (int other = 0; other < 16; other++)
            if (other != row && stored[other][column]) begin
              ones++;
              others += v_read[other][column];
            end
          if (ones > 0) others = others / ones;
          rbl = rbl_at_strobe(v_read[row][column], others, ones);
          for (int k = low; k <= high; k++) begin
            cref = cref_at_strobe(tap_voltage(k));
            distance = (rbl > cref) ? rbl - cref : cref - rbl;
            if (distance < MARGIN) begin
              undecided++;
              if (undecided <= 5)
                $display("bench: row %0d column %0d pass %0d: bitline %0.4f V within %0.0f mV of tap %0d, either result accepted",
                         row, column, pass, rbl, MARGIN * 1e3, k);
              firm_above[column] = lowest_above(firm_above[column], k);
              firm_below[column] = highest_below(firm_below[column], k);
            end else if (reads_wrong(stored[row][column], rbl, cref, 0.0)) begin
              firm_above[column] = lowest_above(firm_above[column], k);
              firm_below[column] = highest_below(firm_below[column], k);
              lenient_above[column] = lowest_above(lenient_above[column], k);
              lenient_below[column] = highest_below(lenient_below[column], k);
            end
          end
        end
    end
    if (undecided > 0) $display("bench: %0d reads undecided by the reference", undecided);
  endtask

  task automatic inject_entry(input int i, input int kind, input int tap, input int row, input int column);
    inject_kind[i] = kind;
    inject_tap[i] = tap;
    inject_row[i] = row;
    inject_column[i] = column;
  endtask

  // add the injected reads to the expected codes: an unknown read fails as a wrong bit does
  task automatic expect_injections(input logic [3:0] low, input logic [3:0] high);
    for (int i = 0; i < INJECTIONS; i++)
      if (inject_tap[i] >= low && inject_tap[i] <= high) begin
        firm_above[inject_column[i]] = lowest_above(firm_above[inject_column[i]], inject_tap[i]);
        firm_below[inject_column[i]] = highest_below(firm_below[inject_column[i]], inject_tap[i]);
        lenient_above[inject_column[i]] = lowest_above(lenient_above[inject_column[i]], inject_tap[i]);
        lenient_below[inject_column[i]] = highest_below(lenient_below[inject_column[i]], inject_tap[i]);
      end
  endtask

  // a code between the firm and the lenient one; 16 (no failure) ranks lowest below K_PIN
  function automatic bit accepted(input int code, input int firm, input int lenient, input bit above);
    if (above) return code >= firm && code <= lenient;
    code = (code == 16) ? -1 : code;
    firm = (firm == 16) ? -1 : firm;
    lenient = (lenient == 16) ? -1 : lenient;
    return code <= firm && code >= lenient;
  endfunction

  // outward tap order, independent of the sequencer: nearest to K_PIN first, the higher of a pair first
  int order [16];

  task automatic outward_order();
    int count, distance;
    count = 0;
    for (distance = 0; distance < 16; distance++) begin
      if (PIN_K + distance <= 15) order[count++] = PIN_K + distance;
      if (distance > 0 && PIN_K - distance >= 0) order[count++] = PIN_K - distance;
    end
  endtask

  // pin monitor: each iteration writes rows 0..15, pauses with D at the pause value, reads rows 0..15
  int writes, reads, iterations, iteration_kind, effective_pause;
  logic [15:0] pause_value;
  logic [3:0] iteration_tap;
  logic reading = 1'b0;
  real time_we_rise = -1.0, time_we_fall = -1.0, time_d = -1.0, time_tap = -1.0;
  int log_tap [64], log_pass [64];

  function automatic logic [15:0] pattern(input int row, input int kind);
    return ((row % 2) ^ kind) ? 16'hAAAA : 16'h5555;
  endfunction

  always @(posedge WE) begin
    time_we_rise = now();
    written[WA] = D;
    if (reads != 0) fail("write during an iteration's reads");
    if (writes == 0) iteration_kind = (D == 16'hAAAA);
    if (writes >= 16) fail("more than 16 writes before the reads");
    else begin
      if (WA !== writes[3:0]) fail($sformatf("write %0d goes to row %0d", writes, WA));
      if (D !== pattern(writes, iteration_kind)) fail($sformatf("row %0d written with %h", writes, D));
    end
    writes++;
  end

  always @(negedge WE) begin
    time_we_fall = now();
    if (time_we_fall - time_we_rise < WRITE_PULSE - 1.0e-12) fail("write pulse shorter than the sequencer's 8 ns");
  end

  always @(D) begin
    if (reading || reads > 0) fail("D changes during the reads");
    time_d = now();
  end

  always @(TAP) time_tap = now();

  always @(negedge PRE) if (busy) begin
    reading = 1'b1;
    if (writes != 16) fail("read without 16 rows written");
    if (reads == 0) begin
      pause_value = D;
      iteration_tap = TAP;
      if (D !== 16'h0000 && D !== 16'hFFFF) fail($sformatf("pause value %h", D));
      if (now() - time_we_fall < effective_pause * CLOCK_PERIOD) fail("pause shorter than programmed");
      if (now() - time_we_fall > (effective_pause + 8) * CLOCK_PERIOD) fail("pause longer than programmed");
      if (now() - time_d < (effective_pause - 1) * CLOCK_PERIOD) fail("D not at the pause value through the pause");
      if (now() - time_tap < MIN_PAUSE * CLOCK_PERIOD) fail("read within 128 clocks of a tap change");
    end else if (D !== pause_value || TAP !== iteration_tap) fail("D or TAP moves between reads");
  end

  always @(posedge RE) if (RA !== reads[3:0]) fail($sformatf("read %0d from row %0d", reads, RA));

  always @(posedge PRE) if (reading) begin
    reading = 1'b0;
    reads++;
    if (reads == 16) begin
      if (iterations < 64) begin
        log_tap[iterations] = iteration_tap;
        log_pass[iterations] = 2 * iteration_kind + (pause_value == 16'hFFFF);
      end
      iterations++;
      writes = 0;
      reads = 0;
    end
  end

  // check the iterations: each enabled pass at each tap in range once, taps outward, passes in order
  task automatic check_iterations(input logic [3:0] low, input logic [3:0] high, input logic [3:0] passes);
    int expected, seen, first [16], previous_pass [16], rank;
    expected = 0;
    for (int k = 0; k < 16; k++) if (k >= low && k <= high) expected += $countones(passes);
    if (iterations != expected) fail($sformatf("%0d iterations, expected %0d", iterations, expected));
    for (int k = 0; k < 16; k++) begin
      first[k] = -1;
      previous_pass[k] = -1;
    end
    for (int i = 0; i < iterations && i < 64; i++) begin
      if (log_tap[i] < low || log_tap[i] > high) fail($sformatf("iteration %0d at tap %0d out of range", i, log_tap[i]));
      if (!passes[log_pass[i]]) fail($sformatf("iteration %0d runs pass %0d, not enabled", i, log_pass[i]));
      if (log_pass[i] <= previous_pass[log_tap[i]]) fail($sformatf("tap %0d: pass %0d repeated or out of order", log_tap[i], log_pass[i]));
      previous_pass[log_tap[i]] = log_pass[i];
      if (first[log_tap[i]] < 0) first[log_tap[i]] = i;
    end
    rank = -1;
    for (int i = 0; i < 16; i++) begin
      seen = first[order[i]];
      if (seen >= 0) begin
        if (seen < rank) fail($sformatf("tap %0d comes before a tap nearer to K_PIN", order[i]));
        rank = seen;
      end
    end
  endtask

  // run one screen and check it
  task automatic screen(input string name, input int pause, input logic [3:0] low, input logic [3:0] high,
                        input logic [3:0] passes, input bit restart);
    int clocks, limit, hold_clocks, code_above, code_below;
    $display("bench: screen %s: pause %0d clocks, taps %0d to %0d, passes %b", name, pause, low, high, passes);
    expect_codes(pause, low, high, passes);
    if (injecting) expect_injections(low, high);
    effective_pause = pause < MIN_PAUSE ? MIN_PAUSE : pause;
    limit = 64 * (CYCLE * 32 + effective_pause + 8) + 400;
    writes = 0;
    reads = 0;
    iterations = 0;

    // start with a one-clock pulse
    @(negedge clk);
    if (busy) fail("busy before start");
    pause_cycles = pause;
    tap_low = low;
    tap_high = high;
    pass_enable = passes;
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    if (!busy || done) fail("busy not set or done not cleared by start");
    if (fail_above !== {16{5'd16}} || fail_below !== {16{5'd16}}) fail("codes not cleared by start");

    // wait for the end, a second start pulse in the middle when asked
    clocks = 0;
    while (busy && clocks < limit) begin
      @(negedge clk);
      clocks++;
      if (done && busy) fail("done while busy");
      if (restart && clocks == 300) begin
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        clocks++;
      end
    end
    if (busy) fail($sformatf("screen %s still busy after %0d clocks", name, clocks));
    hold_clocks = (now() - time_tap) / CLOCK_PERIOD;
    $display("bench: screen %s: done after %0d clocks, %0d iterations, TAP at %0d for the last %0d clocks",
             name, clocks, iterations, TAP, hold_clocks);
    if (!done) fail("done not set at the end");
    if (TAP !== PIN_K[3:0]) fail($sformatf("TAP %0d at the end, not K_PIN", TAP));
    if (hold_clocks < MIN_PAUSE) fail($sformatf("busy falls %0d clocks after TAP returns to K_PIN", hold_clocks));
    if (writes != 0 || reads != 0) fail("an iteration left unfinished");
    check_iterations(low, high, passes);

    // refuse unknown codes, which the integer compare below would read as 0
    if (^fail_above === 1'bx || ^fail_below === 1'bx)
      fail($sformatf("unknown bits in the codes: fail_above %b, fail_below %b", fail_above, fail_below));

    // compare each column's codes
    for (int column = 0; column < 16; column++) begin
      code_above = fail_above[5 * column +: 5];
      code_below = fail_below[5 * column +: 5];
      $display("bench: screen %s column %2d: above %2d (expected %2d), below %2d (expected %2d)", name, column,
               code_above, lenient_above[column], code_below, lenient_below[column]);
      if (!accepted(code_above, firm_above[column], lenient_above[column], 1'b1))
        fail($sformatf("column %0d fail_above %0d, expected %0d", column, code_above, lenient_above[column]));
      if (!accepted(code_below, firm_below[column], lenient_below[column], 1'b0))
        fail($sformatf("column %0d fail_below %0d, expected %0d", column, code_below, lenient_below[column]));
    end

    // done holds until the next start
    repeat (20) @(negedge clk);
    if (!done || busy) fail("done or busy moved before the next start");
  endtask

  initial begin
    $display("bench: VDD %0.2f V, K_PIN %0d, main pause %0d clocks", VDD, PIN_K, MAIN_PAUSE);
    rst_n = 1'b0;
    outward_order();
    #1;
    plant((CYCLE * 16 + MAIN_PAUSE) * CLOCK_PERIOD);

    // reset with the clock running
    repeat (5) @(negedge clk);
    rst_n = 1'b1;
    repeat (5) @(negedge clk);

    screen("full", MAIN_PAUSE, 4'd0, 4'd15, 4'hF, 1'b0);
    screen("window", MAIN_PAUSE, PIN_K - 1, PIN_K + 1, 4'b0110, 1'b0);
    // pass 2 holds column 7's low 1 against WBL = 0, so it reads wrong at K_PIN
    screen("short", 5, PIN_K, PIN_K, 4'b0100, 1'b1);
    // pass 0 holds column 11's draining bit against WBL = 0, which reaches K_PIN only over the long pause
    screen("long", 20'h10010, PIN_K, PIN_K, 4'b0001, 1'b0);

    // an unknown Q before a real failure on the same column: column 0 unknown at K_PIN and wrong at
    // 14 must end at 13 on both sides, column 5 unknown at 14 and wrong at 15 at 14 above and none
    // below
    inject_entry(0, UNKNOWN, PIN_K, 3, 0);
    inject_entry(1, WRONG, PIN_K + 1, 6, 0);
    inject_entry(2, UNKNOWN, PIN_K + 1, 0, 5);
    inject_entry(3, WRONG, PIN_K + 2, 9, 5);
    injecting = 1'b1;
    screen("unknown", MAIN_PAUSE, PIN_K - 1, PIN_K + 2, 4'b0001, 1'b0);
    if (fail_above[0 +: 5] !== 5'd13 || fail_below[0 +: 5] !== 5'd13)
      fail($sformatf("column 0 after an unknown read at K_PIN: above %b, below %b, expected 13 and 13",
                     fail_above[0 +: 5], fail_below[0 +: 5]));
    if (fail_above[25 +: 5] !== 5'd14 || fail_below[25 +: 5] !== 5'd16)
      fail($sformatf("column 5 after an unknown read at tap 14: above %b, below %b, expected 14 and 16",
                     fail_above[25 +: 5], fail_below[25 +: 5]));
    injecting = 1'b0;

    $display("bench: model pin-timing violations %0d", macro.violations);
    failures += macro.violations;
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
