// Screen wrapper around an ideal memory

`timescale 1ps / 1ps

module memory_tb;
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

  // column 3 reads 1 from tap 14 up, column 9 reads 0 from tap 12 down
  always @(posedge SAE)
    Q = (memory[RA] | ((TAP >= 4'd14) ? 16'h0008 : 16'h0000)) & ((TAP <= 4'd12) ? 16'hFDFF : 16'hFFFF);

  initial begin
    #20_000_000 $display("memory_tb: time-out");
    $finish;
  end

  always @(posedge done) #1000 $finish;
endmodule
