// Self-checking testbench of the wake-up sequencer against wake_model.
`timescale 1ns / 1ps

module wake_tb;

  parameter int WAKE_CYCLES = 10;

  // Times in ps, so that phases compare exactly
  localparam longint PERIOD      = 20_000;
  localparam longint FALL        = 10_000;  // falling edge within each period
  localparam longint STEP        = 250;     // phase grid of pd edges
  localparam longint NEAR        = 1;       // one tick either side of an edge
  localparam int     READY_EDGE  = WAKE_CYCLES + 3;  // see wake_model
  localparam int     MAX_CYCLES  = 2_000_000;
  localparam int     MAX_REPORTS = 20;

  logic clk = 1'b1;
  logic pd;
  logic cmp = 1'b0;
  logic dout, ready;
  logic model_dout, model_ready;

  wake #(.WAKE_CYCLES(WAKE_CYCLES)) dut (
    .clk, .pd, .cmp, .dout, .ready
  );

  wake_model #(.WAKE_CYCLES(WAKE_CYCLES)) model (
    .clk, .pd, .cmp, .dout(model_dout), .ready(model_ready)
  );

  int     failures = 0;
  int     checks   = 0;
  int     cycles   = 0;
  int     seed     = 1;
  longint released = 0;  // time of the last fall of pd
  longint phases[$];

  function automatic longint now_ps;
    return longint'($realtime * 1000.0);  // the cast rounds
  endfunction

  task automatic wait_ps(longint delay);
    #(delay / 1000.0);
  endtask

  task automatic fail(string message);
    failures++;
    if (failures <= MAX_REPORTS)
      $display("mismatch at %0.3f ns: %s", $realtime, message);
  endtask

  // CLOCK
  // Blocking edges here and nonblocking pd below, so that a pd change at the
  // instant of a clock edge lands just after that edge in every process.
  always #(PERIOD / 2000.0) clk = ~clk;

  always @(posedge clk) begin
    cycles++;
    if (cycles > MAX_CYCLES) begin
      $display("error: no end after %0d cycles", MAX_CYCLES);
      $finish;
    end
  end

  // COMPARATOR DATA
  // cmp moves halfway through the low phase, away from both clock edges.
  always @(negedge clk) begin
    wait_ps(PERIOD / 4);
    cmp <= $random(seed);
  end

  // EXPECTED READY
  // Falling edges strictly after the release count. An edge at the release
  // instant itself is not taken, as pd is still high when it is seen.
  function automatic int edges_since_release(longint now);
    int count = 0;
    for (longint fall_at = released / PERIOD * PERIOD + FALL; fall_at < now; fall_at += PERIOD)
      if (fall_at > released) count++;
    return count;
  endfunction

  function automatic logic expected_ready(longint now);
    return !pd && edges_since_release(now) >= READY_EDGE;
  endfunction

  // CHECKS ON EVERY RISING EDGE
  logic expected;

  always @(posedge clk) begin
    expected = expected_ready(now_ps());
    checks += 4;
    if (ready !== expected)
      fail($sformatf("ready %b, expected %b (%0d edges since release)", ready, expected,
                     edges_since_release(now_ps())));
    if (ready !== model_ready)
      fail($sformatf("ready %b, model %b", ready, model_ready));
    if (dout !== (cmp & expected))
      fail($sformatf("dout %b with cmp %b and expected ready %b", dout, cmp, expected));
    if (dout !== model_dout)
      fail($sformatf("dout %b, model %b", dout, model_dout));
  end

  // READY RISES ON ITS OWN EDGE
  always @(posedge ready) begin
    checks += 2;
    if (now_ps() % PERIOD != FALL)
      fail($sformatf("ready rose %0d ps into the period", now_ps() % PERIOD));
    if (edges_since_release(now_ps() + NEAR) != READY_EDGE)
      fail($sformatf("ready rose on edge %0d after release, expected %0d",
                     edges_since_release(now_ps() + NEAR), READY_EDGE));
  end

  // PD STEPS
  task automatic to_period_start;
    @(posedge clk);
  endtask

  task automatic assert_pd;
    pd <= 1'b1;
    wait_ps(NEAR);
    checks += 2;
    if (ready !== 1'b0) fail($sformatf("ready %b just after pd rose", ready));
    if (dout  !== 1'b0) fail($sformatf("dout %b just after pd rose", dout));
  endtask

  task automatic release_pd(longint delay);
    wait_ps(delay);
    pd <= 1'b0;
    released = now_ps();
  endtask

  task automatic run_awake(int edges);
    repeat (edges) @(negedge clk);
    @(posedge clk);
  endtask

  // One wake-up: pd rises at phase assert_at within a period, stays high for
  // width, and the sequencer then runs past ready.
  task automatic wake_up(longint assert_at, longint width);
    to_period_start();
    wait_ps(assert_at);
    assert_pd();
    release_pd(width - NEAR);
    run_awake(READY_EDGE + 2);
  endtask

  longint width;
  longint second_at;

  initial begin
    // Phases on a fine grid and one tick either side of both edges
    for (longint phase = 0; phase < PERIOD; phase += STEP)
      phases.push_back(phase);
    phases.push_back(NEAR);
    phases.push_back(PERIOD - NEAR);
    phases.push_back(FALL - NEAR);
    phases.push_back(FALL + NEAR);

    // POWER-UP
    // A nonblocking pd at time zero lands after every process has started, so
    // that the clears see its rising edge.
    pd <= 1'b1;
    repeat (4) @(posedge clk);
    release_pd(0);
    run_awake(READY_EDGE + 2);

    // SHORT PULSES, EVERY ASSERTION PHASE AGAINST EVERY RELEASE PHASE
    foreach (phases[a])
      foreach (phases[r]) begin
        width = phases[r] - phases[a];
        if (width <= 0) width += PERIOD;
        wake_up(phases[a], width);
      end

    // LONG PULSES
    foreach (phases[a])
      foreach (phases[r]) begin
        width = phases[r] - phases[a];
        if (width < 0) width += PERIOD;
        wake_up(phases[a], width + 5 * PERIOD);
      end

    // PULSES THAT CUT THE COUNT SHORT
    // The second pulse takes the phases in reverse order, so that each phase
    // starts both pulses once for every count.
    for (int edges = 1; edges < READY_EDGE; edges++)
      foreach (phases[a]) begin
        second_at = phases[phases.size() - 1 - a];
        to_period_start();
        wait_ps(phases[a]);
        assert_pd();
        release_pd(PERIOD / 8);
        repeat (edges) @(negedge clk);
        wait_ps(second_at);
        assert_pd();
        release_pd(PERIOD / 3);
        run_awake(READY_EDGE + 2);
      end

    if (checks == 0) fail("no check ran");
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
