`timescale 1ns / 1ps

module sequencer_tb;

  localparam real PERIOD = 39.0625;    // 25.6 MHz
  localparam int  RELEASE_EDGE = 17;   // two to synchronise, then the count

  logic clk = 1'b0;
  logic enable = 1'b0;
  logic rst;
  logic ready;

  int passed = 0;
  int failed = 0;
  int unknown = 0;
  int edges = 0;
  bit started = 1'b0;

  sequencer dut (.clk(clk), .enable(enable), .rst(rst), .ready(ready));

  always #(PERIOD / 2) clk = ~clk;

  // REFERENCE MODEL
  always @(posedge clk or negedge enable)
    if (!enable)                    edges <= 0;
    else if (edges < RELEASE_EDGE)  edges <= edges + 1;

  // CHECKS
  task automatic check(input string where);
    logic expected;
    expected = enable && (edges >= RELEASE_EDGE);
    if ((^{rst, ready}) === 1'bx) begin
      failed++;
      unknown++;
      $display("FAIL %s at %t: unknown output rst=%b ready=%b", where, $time, rst, ready);
    end else if (ready !== expected || rst !== !expected) begin
      failed++;
      $display("FAIL %s at %t: rst=%b ready=%b, expected ready=%b after %0d edges",
               where, $time, rst, ready, expected, edges);
    end else begin
      passed++;
    end
  endtask

  always @(negedge clk) if (started) check("cycle");

  // STIMULUS
  task automatic run_enable(input int cycles, input real offset);
    #(offset) enable = 1'b1;
    repeat (cycles) @(negedge clk);
    #(offset) enable = 1'b0;
    #1 check("disable");
    repeat (3) @(negedge clk);
  endtask

  initial begin
    $timeformat(-9, 1, " ns", 10);
    #(3.3 * PERIOD) started = 1'b1;
    check("start");
    run_enable(40, 5.0);
    run_enable(17, 2.0);
    run_enable(16, 7.5);
    run_enable(18, 11.0);
    run_enable(3, 1.0);
    run_enable(1, 3.0);
    for (int i = 0; i < 20; i++) run_enable(i + 10, 1.0 + 0.7 * i);
    run_enable(200, 4.0);
    $display("sequencer: %0d passed, %0d failed", passed, failed);
    $display("failures = %0d", failed);
    $display("unknown_outputs = %0d", unknown);
    // The counts above carry the verdict, so a mismatch ends the run normally and only a crash fails it.
    $finish;
  end

endmodule
