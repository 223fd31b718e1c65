// Power-up testbench of the wake-up sequencer that counts unknown outputs after reset.
`timescale 1ns / 1ps

module wake_reset_tb;

  parameter int WAKE_CYCLES = 10;

  localparam int HELD_CYCLES  = 5;                // clocks with pd high after power-up
  localparam int AWAKE_CYCLES = WAKE_CYCLES + 8;  // clocks after the release

  logic clk;
  logic pd;
  logic cmp;
  logic dout, ready;

  wake #(.WAKE_CYCLES(WAKE_CYCLES)) dut (
    .clk, .pd, .cmp, .dout, .ready
  );

  int unknown = 0;
  int samples = 0;
  int seed    = 7;

  task automatic sample;
    samples++;
    if ($isunknown(dout))  unknown++;
    if ($isunknown(ready)) unknown++;
  endtask

  // POWER-UP
  // Every flop starts at X, and so do clk and cmp. pd rises at time zero through
  // a nonblocking assignment, so that it lands after every process has started.
  initial begin
    pd <= 1'b1;
    #3 clk = 1'b0;
    repeat (HELD_CYCLES) begin
      #10 clk = 1'b1;
      #10 clk = 1'b0;
    end
    #5 pd <= 1'b0;
    repeat (AWAKE_CYCLES) begin
      #5 clk = 1'b1;
      #10 clk = 1'b0;
      #5;
    end
  end

  // COMPARATOR DATA
  // cmp stays unknown while pd is high, and ready must keep it off dout.
  always @(negedge clk) begin
    #5;
    if (pd === 1'b0) cmp <= $random(seed);
  end

  // SAMPLES
  // From the first ps after reset, every 1 ns through pd high, the release and ready.
  initial begin
    #0.001;
    repeat ((HELD_CYCLES + AWAKE_CYCLES + 1) * 20) begin
      sample();
      #1;
    end
    // A run that never woke up has not sampled dout after ready
    if (ready !== 1'b1) begin
      $display("error: ready is %b at the end of the run", ready);
      $finish;
    end
    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
