// Screen wrapper around an ideal memory with an undecided read

`timescale 1ps / 1ps

module unknown_tb;
  logic clk = 1'b0;
  logic [15:0] Q = 16'h0000;
  wire WE, RE, PRE, SAE, busy, done;
  wire [3:0] WA, RA, TAP;
  wire [15:0] D;
  logic [15:0] memory [16];

  always #2000 clk = ~clk;

  screen_top #(.TAP_LOW(12), .TAP_HIGH(15), .PASS_ENABLE(1)) top (.*);

  // store on WE falling, read on SAE rising
  always @(negedge WE) memory[WA] = D;

  // column 0 undecided in row 3 at tap 13, then wrong in row 6 at tap 14
  always @(posedge SAE) begin
    Q = memory[RA];
    if (TAP == 4'd13 && RA == 4'd3) Q[0] = 1'bx;
    if (TAP == 4'd14 && RA == 4'd6) Q[0] = !memory[RA][0];
  end

  initial begin
    #20_000_000 $display("unknown_tb: time-out");
    $finish;
  end

  always @(posedge done) #1000 $finish;
endmodule
