// Self-checking testbench of the ready sequencer against a cycle-counting reference model.
`timescale 1ns / 1ps

module ribflo_seq_tb;

  localparam realtime PERIOD = 250.0;   // 4 MHz VCO
  localparam int N_READY = 120;         // the specification's count, kept apart from the RTL default
  localparam int SYNC_STAGES = 2;
  localparam int READY_EDGE = N_READY + SYNC_STAGES;
  localparam int MIN_CHECKS = 1500;
  localparam int SHOWN = 20;

  logic clk = 1'b0;
  logic rst_n;
  logic running = 1'b0;
  wire  ready;

  int failures = 0;
  int checks = 0;
  string scenario = "power-on";

  ribflo_seq dut (.clk(clk), .rst_n(rst_n), .ready(ready));

  // CLOCK
  always #(PERIOD / 2) if (running) clk = ~clk;

  // REFERENCE MODEL
  // Rising edges are kept with their times, and the count since a release is taken only
  // mid-cycle, so an edge that coincides with the release can never race the model.
  realtime rises[$];
  realtime released_at = 0.0;
  bit in_reset = 1'b1;

  always @(posedge clk) rises.push_back($realtime);

  function automatic int edges_after_release();
    int count = 0;
    foreach (rises[i]) if (rises[i] > released_at) count++;
    return count;
  endfunction

  function automatic bit edge_at_release();
    foreach (rises[i]) if (rises[i] == released_at) return 1'b1;
    return 1'b0;
  endfunction

  // An edge at the release instant may or may not be taken by the synchroniser, so ready
  // may come one cycle early after such a release, and nowhere else.
  function automatic bit allowed(logic value);
    int edges;
    if ($isunknown(value)) return 1'b0;
    if (in_reset) return value == 1'b0;
    edges = edges_after_release();
    if (edges >= READY_EDGE) return value == 1'b1;
    if (edges + int'(edge_at_release()) < READY_EDGE) return value == 1'b0;
    return 1'b1;
  endfunction

  // CHECKS
  task automatic fail(string what);
    failures++;
    if (failures <= SHOWN)
      $display("mismatch at %0.3f ns, %s: %s (ready = %b, %0d edges after release)",
               $realtime, scenario, what, ready, edges_after_release());
  endtask

  task automatic compare();
    checks++;
    if (!allowed(ready)) fail("ready differs from the model");
  endtask

  always @(negedge clk) compare();

  always @(ready) if ($isunknown(ready)) fail("ready is unknown");

  initial begin
    #1;
    forever begin
      if ($isunknown(ready)) fail("ready is unknown");
      #(PERIOD / 10);
    end
  end

  // STIMULUS
  task automatic hold_reset();
    rst_n = 1'b0;
    in_reset = 1'b1;
    rises.delete();
    #1 checks++;
    if (ready !== 1'b0) fail("ready not cleared by rst_n");
  endtask

  task automatic release_reset();
    released_at = $realtime;
    in_reset = 1'b0;
    rst_n = 1'b1;
  endtask

  task automatic cycles(int count);
    repeat (count) @(posedge clk);
  endtask

  task automatic mid_cycle();
    @(posedge clk);
    #(PERIOD / 4);
  endtask

  // Release at a given offset from a rising edge, negative before it.
  task automatic release_near_edge(realtime offset);
    @(posedge clk);
    #(offset <= 0 ? PERIOD + offset : offset);
    release_reset();
  endtask

  task automatic expect_ready(bit level);
    checks++;
    if (ready !== level) fail($sformatf("ready should be %b here", level));
  endtask

  initial begin
    // Power-on with the clock stopped
    rst_n = 1'b0;
    #(4 * PERIOD);
    expect_ready(1'b0);
    running = 1'b1;
    cycles(8);
    #(PERIOD / 3);
    release_reset();
    cycles(READY_EDGE - 1);
    #(PERIOD / 2);
    expect_ready(1'b0);
    cycles(1);
    #(PERIOD / 2);
    expect_ready(1'b1);
    cycles(300);

    // Release 100 ps before an edge
    scenario = "release before edge";
    mid_cycle();
    hold_reset();
    cycles(4);
    release_near_edge(-0.1);
    cycles(READY_EDGE + 10);

    // Release 100 ps after an edge
    scenario = "release after edge";
    mid_cycle();
    hold_reset();
    cycles(4);
    release_near_edge(0.1);
    cycles(READY_EDGE + 10);

    // Release on an edge
    scenario = "release on edge";
    mid_cycle();
    hold_reset();
    cycles(4);
    release_near_edge(0.0);
    cycles(READY_EDGE + 10);

    // Second reset in the middle of a count
    scenario = "reset mid-count";
    mid_cycle();
    hold_reset();
    cycles(3);
    mid_cycle();
    release_reset();
    cycles(60);
    #(PERIOD / 3);
    hold_reset();
    cycles(2);
    #(PERIOD / 5);
    release_reset();
    cycles(READY_EDGE - 1);
    #(PERIOD / 2);
    expect_ready(1'b0);
    cycles(11);

    // Short reset pulse before ready
    scenario = "short reset pulse";
    mid_cycle();
    hold_reset();
    cycles(2);
    mid_cycle();
    release_reset();
    cycles(READY_EDGE - 2);
    #(PERIOD / 3);
    hold_reset();
    #(PERIOD / 10);
    release_reset();
    cycles(READY_EDGE + 10);

    // Reset on the edge that would assert ready
    scenario = "reset on ready edge";
    mid_cycle();
    hold_reset();
    cycles(2);
    mid_cycle();
    release_reset();
    cycles(READY_EDGE - 1);
    #(PERIOD);
    hold_reset();
    cycles(3);
    mid_cycle();
    release_reset();
    cycles(READY_EDGE + 10);

    if (checks < MIN_CHECKS) fail($sformatf("only %0d checks were made", checks));
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
