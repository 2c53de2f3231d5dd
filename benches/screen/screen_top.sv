// Screen sequencer in the transistor run

`timescale 1ps / 1ps

module screen_top #(
  parameter int PAUSE_CYCLES = 128,
  parameter int TAP_LOW = 12,
  parameter int TAP_HIGH = 15,
  parameter int PASS_ENABLE = 15,
  parameter int START_CYCLE = 8
) (
  input  logic clk,
  input  logic [15:0] Q,
  output logic WE, output logic [3:0] WA, output logic [15:0] D,
  output logic RE, output logic [3:0] RA, output logic PRE, SAE, output logic [3:0] TAP,
  output logic busy, done
);

  logic rst_n, start;
  logic [79:0] fail_above, fail_below;
  logic [15:0] cycle;
  logic [15:0] written [16];
  logic [15:0] read_data, given, undecided;

  // reset for two clocks, then one start pulse
  initial begin
    rst_n = 1'b0;
    start = 1'b0;
    cycle = 16'd0;
  end

  always @(posedge clk) begin
    cycle <= cycle + 16'd1;
    rst_n <= cycle >= 16'd2;
    start <= cycle == START_CYCLE;
  end

  kiskadee_screen sequencer (
    .clk, .rst_n, .start,
    .pause_cycles(20'(PAUSE_CYCLES)), .tap_low(4'(TAP_LOW)), .tap_high(4'(TAP_HIGH)),
    .pass_enable(4'(PASS_ENABLE)),
    .busy, .done, .WE, .WA, .D, .RE, .RA, .PRE, .SAE, .TAP, .Q(given), .fail_above, .fail_below
  );

  // keep each row's data as written
  always @(posedge WE) written[WA] <= D;

  // give the sequencer an undecided Q as the wrong bit
  // The adc bridges pass a Q between 20 and 80 % of VDD as unknown. It reaches the sequencer as the
  // complement of the data written, so it counts as a failure, and the log shows it as undecided.
  assign read_data = written[RA];

  always_comb
    for (int column = 0; column < 16; column++) begin
      undecided[column] = Q[column] !== 1'b0 && Q[column] !== 1'b1;
      given[column] = undecided[column] ? !read_data[column] : Q[column];
    end

  // log every read as the sequencer takes Q: the edge that raises PRE after SAE
  // q is the bridges' Q, given what the sequencer takes. Flush each line, since ngspice's log is a
  // file and a long run would otherwise show no progress.
  always @(posedge clk)
    if (!PRE && SAE && !RE) begin
      $display("screen read tap %0d row %0d d %h q %h given %h undecided %h at %0d ps", TAP, RA, D, Q, given,
               undecided, $time);
      $fflush();
    end

  // log the result once
  always @(posedge done) begin
    for (int column = 0; column < 16; column++)
      $display("screen column %0d fail_above %0d fail_below %0d", column, fail_above[5*column +: 5],
               fail_below[5*column +: 5]);
    $display("screen done at %0d ps", $time);
    $fflush();
  end

endmodule
