// Sequencer reset test

`timescale 1ps/1ps

module reset_test;

  localparam int OUTPUT_BITS = 194;

  logic clk = 1'b0;
  logic rst_n, start;
  logic [19:0] pause_cycles;
  logic [3:0] tap_low, tap_high, pass_enable;
  logic [15:0] Q;
  logic busy, done, WE, RE, PRE, SAE;
  logic [3:0] WA, RA, TAP;
  logic [15:0] D;
  logic [79:0] fail_above, fail_below;

  logic [OUTPUT_BITS-1:0] outputs, unknown_seen;
  logic toggling = 1'b0;

  always #2000 clk = ~clk;

  kiskadee_screen sequencer (.*);

  assign outputs = {busy, done, WE, WA, D, RE, RA, PRE, SAE, TAP, fail_above, fail_below};

  // count the output bits that are X or Z now, and keep them
  task automatic check(input string moment);
    int count;
    count = 0;
    for (int i = 0; i < OUTPUT_BITS; i++)
      if (outputs[i] === 1'bx || outputs[i] === 1'bz) begin
        count++;
        unknown_seen[i] = 1'b1;
      end
    $display("reset test: %s: %0d output bits unknown", moment, count);
  endtask

  // drive start and Q with 0, 1 and X while asked
  int tick = 0;

  always #700 if (toggling) begin
    tick++;
    start = (tick % 3 == 0) ? 1'b1 : ((tick % 3 == 1) ? 1'bx : 1'b0);
    Q = (tick % 2) ? 16'hxxxx : 16'hA5C3 ^ tick[15:0];
  end

  initial begin
    unknown_seen = '0;
    rst_n = 1'bx;
    start = 1'bx;
    pause_cycles = 'x;
    tap_low = 'x;
    tap_high = 'x;
    pass_enable = 'x;
    Q = 'x;

    // assert reset between clock edges with every input unknown or moving
    #3100;
    toggling = 1'b1;
    rst_n = 1'b0;
    #1;
    check("reset asserted, before a clock edge");
    repeat (6) @(posedge clk);
    #100;
    check("six clocks into reset");

    // release between edges with start low and the settings still unknown
    @(negedge clk);
    toggling = 1'b0;
    start = 1'b0;
    Q = 'x;
    #300;
    rst_n = 1'b1;
    #1;
    check("reset released");
    repeat (3) @(posedge clk);
    #100;
    check("three clocks after release");
    repeat (5) @(posedge clk);
    #100;
    check("eight clocks after release");

    // start a screen, then reset it asynchronously in the middle of a write
    pause_cycles = 20'd200;
    tap_low = 4'd0;
    tap_high = 4'd15;
    pass_enable = 4'hF;
    Q = 16'h0000;
    @(negedge clk);
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    wait (WE === 1'b1);
    #700;
    rst_n = 1'b0;
    #1;
    check("reset asserted during a write");
    repeat (3) @(posedge clk);
    #300;
    rst_n = 1'b1;
    repeat (5) @(posedge clk);
    #100;
    check("five clocks after the second release");

    $display("unknown_outputs = %0d", $countones(unknown_seen));
    $finish;
  end

endmodule
