// Self-checking testbench of the wake-up sequencer with its kit clock gate.

`timescale 1ns / 1ps

module seq_bench;

  logic CLK = 1'b0;
  logic RST_N;
  logic EN;
  logic BIAS_EN, LOOP_EN, PRE_EN, DRV_EN, READY;
  logic [4:0] outputs;

  int      failures = 0;
  int      unknowns = 0;
  int      gated_edges = 0;
  int      captures = 0;
  int      bias_rises = 0;
  realtime pulse_widths[5] = '{1.0, 3.0, 6.0, 8.5, 10.0};
  realtime enable_time, bias_up, loop_up, loop_down, pre_up, pre_down, drive_up, ready_up, ready_down, drive_down, bias_down;

  medring_seq dut (.*);

  assign outputs = {BIAS_EN, LOOP_EN, PRE_EN, DRV_EN, READY};

  always #2 CLK = ~CLK;

  always @(posedge dut.gated_clock) gated_edges++;
  always @(posedge BIAS_EN) bias_up = $realtime;
  always @(posedge BIAS_EN) bias_rises++;
  always @(posedge dut.core.enable_meta) captures++;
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
    check(gated_edges == edges, {"gated clock stopped ", when});
  endtask

  initial begin
    // RESET
    // Reset is asserted from an unknown level, so the flops see its edge.
    EN = 1'bx;
    RST_N = 1'bx;
    #1 RST_N = 1'b0;
    #0.3 count_unknowns();
    EN = 1'b0;
    #5 count_unknowns();
    check_off("in reset");
    RST_N = 1'b1;
    #9 count_unknowns();
    check_off("after reset");
    check_stopped(40, "after reset");

    // WAKE-UP
    #0.7 EN = 1'b1;
    enable_time = $realtime;
    wait (READY === 1'b1);
    #0.1;
    check(ready_up - enable_time <= 80.0, "enable to READY within 80 ns");
    check(ready_up - enable_time > 72.0, "enable to READY after synchronisation");
    check(pre_up - bias_up == 20.0, "BIAS lasts 5 cycles");
    check(pre_down - pre_up == 24.0, "CHARGE lasts 6 cycles");
    check(ready_up - pre_down == 24.0, "SETTLE lasts 6 cycles");
    check(loop_up == pre_up, "LOOP_EN rises at the end of BIAS");
    check(ready_up - drive_up == 8.0, "DRV_EN leads READY by 2 cycles");
    check(DRV_EN === 1'b1 && LOOP_EN === 1'b1 && BIAS_EN === 1'b1 && PRE_EN === 1'b0, "READY outputs");

    // POWER-DOWN
    #50.9 EN = 1'b0;
    enable_time = $realtime;
    wait (BIAS_EN === 1'b0);
    #0.1;
    check_off("after EN low");
    check(ready_down == drive_down, "READY and DRV_EN fall together");
    check(bias_down - ready_down == 4.0, "READY falls one cycle before BIAS_EN");
    check(loop_down == bias_down, "LOOP_EN falls with BIAS_EN");
    check(bias_down - enable_time <= 16.0, "EN low to OFF within 16 ns");
    check_stopped(40, "after power-down");

    // POWER-DOWN ABOUT THE DRIVE LEAD
    // EN falls from late SETTLE to just after READY. Once DRV_EN has risen it
    // must fall a cycle ahead of BIAS_EN, and READY never outlasts DRV_EN.
    for (int step = 0; step < 8; step++) begin
      realtime wake_start;
      EN = 1'b1;
      wake_start = $realtime;
      wait (PRE_EN === 1'b1);
      wait (PRE_EN === 1'b0);
      #(12.0 + 1.5 * step) EN = 1'b0;
      wait (BIAS_EN === 1'b0);
      #0.1;
      check_off($sformatf("after EN low in step %0d", step));
      if (drive_up > wake_start) begin
        check(bias_down - drive_down >= 4.0,
              $sformatf("DRV_EN falls a cycle before BIAS_EN in step %0d", step));
        check(ready_up < wake_start || ready_down == drive_down,
              $sformatf("READY falls with DRV_EN in step %0d", step));
      end
      check_stopped(20, $sformatf("after power-down in step %0d", step));
    end

    // SHORT ENABLE PULSES
    // A pulse that the synchroniser catches must be carried to BIAS and back
    // to OFF, and the clock must stop again, whatever its width and phase.
    foreach (pulse_widths[width]) begin
      for (int phase = 0; phase < 8; phase++) begin
        int caught, raised;
        caught = captures;
        raised = bias_rises;
        @(posedge CLK);
        #(0.5 * phase) EN = 1'b1;
        #(pulse_widths[width]) EN = 1'b0;
        #60;
        check_off($sformatf("after a %0.1f ns pulse at phase %0d", pulse_widths[width], phase));
        check(dut.core.enable_meta === 1'b0 && dut.core.enable_sync === 1'b0,
              $sformatf("synchroniser clear after a %0.1f ns pulse at phase %0d", pulse_widths[width], phase));
        check((captures == caught) || (bias_rises > raised),
              $sformatf("caught %0.1f ns pulse at phase %0d reaches BIAS", pulse_widths[width], phase));
        check_stopped(20, $sformatf("after a %0.1f ns pulse at phase %0d", pulse_widths[width], phase));
      end
    end

    // RESET WHILE READY
    EN = 1'b1;
    wait (READY === 1'b1);
    #5.3 RST_N = 1'b0;
    #0.1 count_unknowns();
    check_off("at once on reset");
    EN = 1'b0;
    #10 RST_N = 1'b1;
    check_stopped(40, "after reset from READY");

    $display("failures = %0d", failures);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
