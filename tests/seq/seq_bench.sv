// Self-checking testbench of the wake-up sequencer with its kit clock gate.

`timescale 1ns / 1ps

// Waits for a condition, or fails the step once the limit has passed.
`define AWAIT(condition, limit, what) \
  fork \
    wait (condition); \
    begin #(limit); check(1'b0, {"watchdog: ", what}); end \
  join_any \
  disable fork;

module seq_bench;
  import seq_model_pkg::*;

  localparam realtime PERIOD       = 4.0;
  localparam realtime WAKE_MIN     = 74.0;
  localparam realtime WAKE_MAX     = 78.0;
  localparam realtime TOLERANCE    = 0.01;
  localparam realtime STEP_LIMIT   = 400.0;
  localparam realtime BENCH_LIMIT  = 100000.0;
  localparam int      DROP_TRIALS  = 240;
  localparam int      DROP_MINIMUM = 5;     // drops required in each phase

  typedef enum int {
    DROP_SYNC,
    DROP_BIAS,
    DROP_CHARGE,
    DROP_SETTLE,
    DROP_LEAD,
    DROP_READY
  } drop_t;

  logic CLK = 1'b0;
  logic RST_N;
  logic EN;
  logic BIAS_EN, LOOP_EN, PRE_EN, DRV_EN, READY;
  logic [4:0] outputs;

  logic       model_bias, model_loop, model_pre, model_drive, model_ready, model_gate;
  logic       model_first, model_second, model_hold;
  phase_t     model_phase;
  int         model_cycles;
  logic [4:0] expected;

  logic gate_enable, gated_clock;

  int          failures = 0;
  int          unknowns = 0;
  int          mismatches = 0;
  int          gated_edges = 0;
  int          captures = 0;
  int          bias_rises = 0;
  int          drops[6] = '{0, 0, 0, 0, 0, 0};
  bit          comparing = 1'b0;
  bit          monitoring = 1'b0;
  int unsigned seed = 32'd7919;
  realtime     pulse_widths[8] = '{1.0, 1.5, 2.0, 3.0, 4.0, 6.0, 8.5, 10.0};
  realtime     wake_shortest = 1.0e9;
  realtime     wake_longest = 0.0;
  realtime     enable_time, bias_up, loop_up, loop_down, pre_up, pre_down, drive_up, ready_up, ready_down, drive_down, bias_down;

  medring_seq dut (.*);

  seq_model model (
    .CLK    (CLK),
    .RST_N  (RST_N),
    .EN     (EN),
    .BIAS_EN(model_bias),
    .LOOP_EN(model_loop),
    .PRE_EN (model_pre),
    .DRV_EN (model_drive),
    .READY  (model_ready),
    .GATE_EN(model_gate),
    .phase  (model_phase),
    .cycles (model_cycles),
    .first  (model_first),
    .second (model_second),
    .hold   (model_hold)
  );

  assign outputs     = {BIAS_EN, LOOP_EN, PRE_EN, DRV_EN, READY};
  assign expected    = {model_bias, model_loop, model_pre, model_drive, model_ready};
  assign gate_enable = dut.clock_gate.B;
  assign gated_clock = dut.clock_gate.X;

  always #(PERIOD / 2) CLK = ~CLK;

  always @(posedge gated_clock) gated_edges++;
  always @(posedge model_first) captures++;
  always @(posedge BIAS_EN) bias_rises++;
  always @(posedge BIAS_EN) bias_up = $realtime;
  always @(negedge BIAS_EN) bias_down = $realtime;
  always @(posedge LOOP_EN) loop_up = $realtime;
  always @(negedge LOOP_EN) loop_down = $realtime;
  always @(posedge PRE_EN) pre_up = $realtime;
  always @(negedge PRE_EN) pre_down = $realtime;
  always @(posedge READY) ready_up = $realtime;
  always @(negedge READY) ready_down = $realtime;
  always @(posedge DRV_EN) drive_up = $realtime;
  always @(negedge DRV_EN) drive_down = $realtime;

  task automatic check(input bit ok, input string what);
    if (!ok) begin
      failures++;
      $display("FAIL at %0.3f ns: %s", $realtime, what);
    end
  endtask

  function automatic bit near(input realtime value, input realtime target);
    return value > target - TOLERANCE && value < target + TOLERANCE;
  endfunction

  task automatic count_unknowns();
    // Icarus 13 reports $isunknown of any concatenation as true, so a vector is tested.
    if ($isunknown(outputs)) begin
      unknowns++;
      $display("UNKNOWN at %0.3f ns: %b", $realtime, outputs);
    end
  endtask

  task automatic check_off(input string when);
    check(outputs === 5'b0, {"outputs low ", when});
  endtask

  // Clock must stay stopped over the given time
  task automatic check_stopped(input realtime span, input string when);
    int edges;
    edges = gated_edges;
    #(span);
    check(gated_edges == edges && gate_enable === 1'b0, {"gated clock stopped ", when});
  endtask

  task automatic report();
`ifdef GATE_LEVEL
    $display("gate_failures = %0d", failures);
    $display("gate_unknowns = %0d", unknowns);
`else
    $display("failures = %0d", failures);
    $display("reset_unknowns = %0d", unknowns);
`endif
  endtask

  // The same generator in both simulators, so they run the same cases.
  function automatic int unsigned random(input int unsigned range);
    seed = seed * 32'd1664525 + 32'd1013904223;
    return (seed >> 8) % range;
  endfunction

  // EN changes 0.25 ns off the clock edges and the compare instants, never on them
  function automatic realtime offset();
    return PERIOD / 16 + PERIOD / 8 * random(8);
  endfunction

  task automatic wait_off(input string when);
    `AWAIT(model_phase == PHASE_OFF && model_gate === 1'b0 && outputs === 5'b0, STEP_LIMIT, {"power-down ", when})
  endtask

  // MODEL COMPARISON
  // Every output and the clock gate's enable are compared 1 ns after every
  // clock edge, when both the design and the model have settled.
  always @(CLK) begin
    #(PERIOD / 4);
    if (comparing && (outputs !== expected || gate_enable !== model_gate)) begin
      mismatches++;
      failures++;
      if (mismatches <= 20)
        $display("FAIL at %0.3f ns: outputs %b enable %b, model %b enable %b in phase %s",
                 $realtime, outputs, gate_enable, expected, model_gate, model.phase.name());
    end
  end

  // UNKNOWN MONITOR
  always @(CLK)
    if (monitoring) count_unknowns();

  // WATCHDOG
  initial begin
    #(BENCH_LIMIT);
    check(1'b0, "watchdog: the bench did not finish");
    report();
    $finish;
  end

  initial begin
    // RESET
    // Reset is asserted from an unknown level, so the flops see its edge.
    EN = 1'bx;
    RST_N = 1'bx;
    #1 RST_N = 1'b0;
    #0.3 count_unknowns();
    monitoring = 1'b1;
    EN = 1'b0;
    comparing = 1'b1;
    #5 count_unknowns();
    check_off("in reset");
    RST_N = 1'b1;
    #9 count_unknowns();
    check_off("after reset");
    check_stopped(40, "after reset");

    // WAKE-UP
    @(posedge CLK);
    #(PERIOD * 5 / 8) EN = 1'b1;
    enable_time = $realtime;
    `AWAIT(READY === 1'b1, STEP_LIMIT, "READY after EN")
    #0.1;
    check(ready_up - enable_time > WAKE_MIN && ready_up - enable_time < WAKE_MAX, "EN to READY within 74 to 78 ns");
    check(near(pre_up - bias_up, 20.0), "BIAS lasts 5 cycles");
    check(near(pre_down - pre_up, 24.0), "CHARGE lasts 6 cycles");
    check(near(ready_up - pre_down, 24.0), "SETTLE lasts 6 cycles");
    check(near(loop_up, pre_up), "LOOP_EN rises at the end of BIAS");
    check(near(ready_up - drive_up, 8.0), "DRV_EN leads READY by 2 cycles");
    check(DRV_EN === 1'b1 && LOOP_EN === 1'b1 && BIAS_EN === 1'b1 && PRE_EN === 1'b0, "READY outputs");

    // POWER-DOWN
    #50.6 EN = 1'b0;
    enable_time = $realtime;
    `AWAIT(BIAS_EN === 1'b0, STEP_LIMIT, "BIAS_EN after EN low")
    #0.1;
    check_off("after EN low");
    check(near(ready_down, drive_down), "READY and DRV_EN fall together");
    check(near(bias_down - ready_down, 4.0), "READY falls one cycle before BIAS_EN");
    check(near(loop_down, bias_down), "LOOP_EN falls with BIAS_EN");
    check(bias_down - enable_time <= 16.0, "EN low to OFF within 16 ns");
    check_stopped(40, "after power-down");

    // WAKE-UP AT EVERY PHASE OF EN
    // A rise in the high half of CLK opens the gate at once and loads the
    // first synchroniser stage, so READY comes one period sooner than from a
    // rise in the low half. The window covers both.
    for (int step = 0; step < 8; step++) begin
      realtime latency;
      @(posedge CLK);
      #(PERIOD / 16 + PERIOD / 8 * step) EN = 1'b1;
      enable_time = $realtime;
      `AWAIT(READY === 1'b1, STEP_LIMIT, $sformatf("READY after EN at phase %0d", step))
      #0.1;
      latency = ready_up - enable_time;
      if (latency < wake_shortest) wake_shortest = latency;
      if (latency > wake_longest) wake_longest = latency;
      check(latency > WAKE_MIN && latency < WAKE_MAX,
            $sformatf("EN to READY of %0.2f ns at phase %0d within 74 to 78 ns", latency, step));
      #(PERIOD * 3 + 0.5) EN = 1'b0;
      wait_off($sformatf("after the wake-up at phase %0d", step));
      check_stopped(12, $sformatf("after the wake-up at phase %0d", step));
    end
    $display("EN to READY from %0.2f to %0.2f ns", wake_shortest, wake_longest);

    // POWER-DOWN ABOUT THE DRIVE LEAD
    // EN falls from late SETTLE to just after READY. Once DRV_EN has risen it
    // must fall a cycle ahead of BIAS_EN, and READY never outlasts DRV_EN.
    for (int step = 0; step < 8; step++) begin
      realtime wake_start;
      EN = 1'b1;
      wake_start = $realtime;
      `AWAIT(PRE_EN === 1'b1, STEP_LIMIT, $sformatf("PRE_EN in step %0d", step))
      `AWAIT(PRE_EN === 1'b0, STEP_LIMIT, $sformatf("PRE_EN low in step %0d", step))
      #(12.25 + 1.5 * step) EN = 1'b0;
      `AWAIT(BIAS_EN === 1'b0, STEP_LIMIT, $sformatf("BIAS_EN low in step %0d", step))
      #0.1;
      check_off($sformatf("after EN low in step %0d", step));
      if (drive_up > wake_start) begin
        check(bias_down - drive_down >= 4.0 - TOLERANCE,
              $sformatf("DRV_EN falls a cycle before BIAS_EN in step %0d", step));
        check(ready_up < wake_start || near(ready_down, drive_down),
              $sformatf("READY falls with DRV_EN in step %0d", step));
      end
      check_stopped(20, $sformatf("after power-down in step %0d", step));
    end

    // SHORT ENABLE PULSES
    // A pulse that the synchroniser catches must be carried to BIAS and back
    // to OFF, and the clock must stop again, whatever its width and phase.
    foreach (pulse_widths[width]) begin
      for (int phase = 0; phase < 8; phase++) begin
        int caught, raised, mismatched;
        string pulse;
        pulse = $sformatf("a %0.1f ns pulse at phase %0d", pulse_widths[width], phase);
        caught = captures;
        raised = bias_rises;
        mismatched = mismatches;
        @(posedge CLK);
        #(PERIOD / 16 + PERIOD / 8 * phase) EN = 1'b1;
        #(pulse_widths[width]) EN = 1'b0;
        #60;
        check_off({"after ", pulse});
        check((captures == caught) || (bias_rises > raised), {"caught ", pulse, " reaches BIAS"});
        check_stopped(20, {"after ", pulse});
        if (mismatches > mismatched)
          $display("MODEL differs over %s", pulse);
      end
    end

    // EN DROPS IN EVERY PHASE
    // EN is held for a random number of cycles, dropped at a random phase and
    // raised again either at once or after OFF, with a fixed seed.
    for (int trial = 0; trial < DROP_TRIALS; trial++) begin
      @(posedge CLK);
      #(offset()) EN = 1'b1;
      repeat (random(24)) @(posedge CLK);
      #(offset());
      case (model_phase)
        PHASE_OFF:    drops[DROP_SYNC]++;
        PHASE_BIAS:   drops[DROP_BIAS]++;
        PHASE_CHARGE: drops[DROP_CHARGE]++;
        PHASE_SETTLE: drops[model_drive ? DROP_LEAD : DROP_SETTLE]++;
        PHASE_READY:  drops[DROP_READY]++;
      endcase
      EN = 1'b0;
      if (random(3) == 0)
        repeat (random(3)) @(posedge CLK);
      else
        wait_off($sformatf("in drop trial %0d", trial));
    end
    EN = 1'b0;
    wait_off("after the drop trials");
    check_stopped(20, "after the drop trials");
    for (drop_t kind = kind.first(); ; kind = kind.next()) begin
      $display("EN drops in %s: %0d", kind.name(), drops[kind]);
      check(drops[kind] >= DROP_MINIMUM, $sformatf("at least %0d EN drops in %s", DROP_MINIMUM, kind.name()));
      if (kind == kind.last()) break;
    end

    // RESET WHILE READY
    EN = 1'b1;
    `AWAIT(READY === 1'b1, STEP_LIMIT, "READY before the reset")
    #5.3 RST_N = 1'b0;
    #0.5 count_unknowns();
    check_off("at once on reset");
    EN = 1'b0;
    #10 RST_N = 1'b1;
    check_stopped(40, "after reset from READY");

    report();
    $finish;
  end

endmodule
