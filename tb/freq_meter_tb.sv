// Frequency meter testbench

`timescale 1ns / 1ps

module freq_meter_tb;

  localparam real TckPeriod = 20.0;
  localparam int Width = 12;
  localparam int FullScale = 4095;

  // TCK edges from the START rise to the gate opening, and from the gate
  // closing to READY
  localparam int GateDelay = 4;
  localparam int ReadyDelay = 6;

  parameter real WatchdogNs = 5.0e6;

  typedef enum int {
    NONE,
    START_PULSE,
    CLOCK_STOP
  } action_t;

  logic       TCK = 1'b0;
  logic       RST_N = 1'b1;
  logic       TEST_EN = 1'b1;
  logic       START = 1'b0;
  logic [2:0] GATE_SEL = 3'd0;
  logic       CLK_DIV = 1'b0;
  wire        SO;
  wire        READY;

  freq_meter dut (
      .TCK     (TCK),
      .RST_N   (RST_N),
      .TEST_EN (TEST_EN),
      .START   (START),
      .GATE_SEL(GATE_SEL),
      .CLK_DIV (CLK_DIV),
      .SO      (SO),
      .READY   (READY)
  );

  int failures = 0;
  int checks = 0;
  int seed = 7919;

  // Generate TCK
  always #(TckPeriod / 2.0) TCK = ~TCK;

  // Generate CLK_DIV
  // A stop request lets the current period finish, so no rising edge
  // follows the request.
  real  div_period = 8.0;
  bit   div_run = 1'b0;
  bit   div_parked = 1'b0;
  event div_wake;

  always begin
    if (div_run) begin
      CLK_DIV = 1'b1;
      #(div_period / 2.0);
      CLK_DIV = 1'b0;
      #(div_period / 2.0);
    end else begin
      CLK_DIV = 1'b0;
      div_parked = 1'b1;
      @(div_wake);
      div_parked = 1'b0;
    end
  end

  // Model the gate synchroniser and counter
  logic       ref_gate = 1'b0;
  logic [1:0] ref_sync = 2'b00;
  int         ref_edges = 0;

  always @(posedge CLK_DIV) begin
    if (ref_sync[1]) ref_edges <= ref_edges + 1;
    ref_sync <= {ref_sync[0], ref_gate};
  end

  function automatic bit known(input logic level);
    return level === 1'b0 || level === 1'b1;
  endfunction

  // Collect each readout
  int   bursts = 0;
  int   burst_length = 0;
  int   burst_value = 0;
  real  burst_rise = 0.0;
  int   ready_cycles = 0;
  int   shift_value = 0;
  real  ready_rise = 0.0;
  int   unknown_samples = 0;
  int   stray_bits = 0;

  always @(negedge TCK) begin
    if (!known(READY) || !known(SO)) unknown_samples++;
    if (READY === 1'b1) begin
      if (ready_cycles == 0) ready_rise = $realtime;
      shift_value = (shift_value << 1) | (SO === 1'b1);
      ready_cycles++;
    end else begin
      if (SO === 1'b1) stray_bits++;
      if (ready_cycles > 0) begin
        burst_value  = shift_value;
        burst_length = ready_cycles;
        burst_rise   = ready_rise;
        bursts++;
        ready_cycles = 0;
        shift_value  = 0;
      end
    end
  end

  // Stop the bench if it hangs
  initial begin
    #(WatchdogNs);
    $fatal(1, "watchdog expired at %0t: the bench did not finish", $time);
  end

  function automatic void check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL [%0.3f us] %s", $realtime / 1000.0, what);
    end
  endfunction

  function automatic int gate_cycles(input int code);
    return code >= 6 ? 1024 : 16 << code;
  endfunction

  function automatic int random_below(input int limit);
    int value;
    value = $random(seed);
    if (value < 0) value = -value;
    return value % limit;
  endfunction

  task automatic clock_stop();
    div_run = 1'b0;
    wait (div_parked);
  endtask

  // Start CLK_DIV at a random phase against TCK
  // The half period is rounded to the 1 ps precision here, so the ideal
  // count is computed from the period that is actually simulated.
  task automatic clock_start(input real frequency_mhz);
    clock_stop();
    div_period = 2.0 * $rtoi(500.0e3 / frequency_mhz + 0.5) / 1000.0;
    #(random_below(1000) * TckPeriod / 1000.0);
    div_run = 1'b1;
    ->div_wake;
  endtask

  task automatic clear_reference();
    ref_gate = 1'b0;
    ref_sync = 2'b00;
    ref_edges = 0;
  endtask

  task automatic expect_quiet(input string label, input int cycles);
    int bursts_before;
    bursts_before = bursts;
    repeat (cycles) @(negedge TCK);
    check(bursts == bursts_before && READY === 1'b0,
          $sformatf("%s: READY rose again without a new START edge", label));
    $display("[%9.3f us] %s: quiet for %0d cycles", $realtime / 1000.0, label, cycles);
  endtask

  task automatic check_outputs(input string label);
    check(unknown_samples == 0,
          $sformatf("%s: SO or READY unknown in %0d samples", label, unknown_samples));
    check(stray_bits == 0,
          $sformatf("%s: SO high with READY low in %0d samples", label, stray_bits));
    unknown_samples = 0;
    stray_bits = 0;
  endtask

  // Run one measurement with an optional disturbance
  // The disturbance cycle counts TCK falling edges from the START rise.
  // START_PULSE raises START for two cycles there, CLOCK_STOP stops CLK_DIV.
  task automatic measure(input string label, input int code, input int hold_cycles,
                         input action_t action, input int action_cycle,
                         output int value, output int expected);
    int  cycles;
    int  bursts_before;
    int  waited;
    int  delay;
    bit  ok;
    real close_time;

    cycles = gate_cycles(code);

    @(negedge TCK);
    clear_reference();
    @(negedge TCK);
    clear_reference();
    GATE_SEL = 3'(code);
    bursts_before = bursts;
    START = 1'b1;

    fork
      begin
        repeat (hold_cycles) @(negedge TCK);
        START = 1'b0;
      end

      begin
        if (action != NONE) begin
          repeat (action_cycle) @(negedge TCK);
          if (action == START_PULSE) begin
            START = 1'b1;
            repeat (2) @(negedge TCK);
            START = 1'b0;
          end else begin
            clock_stop();
          end
        end
      end

      begin
        repeat (GateDelay) @(posedge TCK);
        ref_gate = 1'b1;
        repeat (cycles) @(posedge TCK);
        ref_gate = 1'b0;
        close_time = $realtime;
        waited = 0;
        while (bursts == bursts_before && waited < ReadyDelay + Width + 40) begin
          @(negedge TCK);
          waited++;
        end
      end
    join

    value = -1;
    expected = ref_edges > FullScale ? FullScale : ref_edges;
    if (bursts == bursts_before) begin
      check(1'b0, $sformatf("%s: READY never rose", label));
      return;
    end
    check(bursts == bursts_before + 1, $sformatf("%s: %0d readouts for one START", label,
                                          bursts - bursts_before));

    value = burst_value;
    delay = $rtoi((burst_rise - close_time - TckPeriod / 2.0) / TckPeriod + 0.5);
    check(burst_length == Width,
          $sformatf("%s: READY high for %0d cycles, expected %0d", label, burst_length, Width));
    check(delay == ReadyDelay,
          $sformatf("%s: READY rose %0d cycles after the gate closed, expected %0d", label,
                    delay, ReadyDelay));

    // A dead clock must read exactly zero and a saturated count exactly full scale
    if (ref_edges == 0 || ref_edges > FullScale + 1) ok = value == expected;
    else ok = value >= expected - 1 && value <= expected + 1;
    check(ok, $sformatf("%s: count %0d, reference %0d", label, value, expected));
    $display("[%9.3f us] %s: count %0d, reference %0d", $realtime / 1000.0, label, value,
             expected);
  endtask

  task automatic measure_simple(input string label, input int code);
    int value;
    int expected;
    measure(label, code, 1, NONE, 0, value, expected);
    check_outputs(label);
  endtask

  task automatic measure_steady(input string label, input int code);
    int  value;
    int  expected;
    real ideal;
    measure(label, code, 1, NONE, 0, value, expected);
    ideal = gate_cycles(code) * TckPeriod / div_period;
    if (ideal > FullScale) ideal = FullScale;
    check(value >= ideal - 1.0 && value <= ideal + 1.0,
          $sformatf("%s: count %0d is not within 1 of f*T = %0.2f", label, value, ideal));
    check_outputs(label);
  endtask

  task automatic reset_pulse();
    @(negedge TCK);
    RST_N = 1'b0;
    #1;
    check(READY === 1'b0 && SO === 1'b0, "outputs not low during reset");
    repeat (3) @(negedge TCK);
    RST_N = 1'b1;
    clear_reference();
  endtask

  initial begin
    real frequencies[4];
    int  value;
    int  expected;
    int  cycles;

    frequencies[0] = 125.0;
    frequencies[1] = 150.0;
    frequencies[2] = 40.0;
    frequencies[3] = 97.3;

    $display("freq_meter bench: reset with CLK_DIV stopped");
    #1 RST_N = 1'b0;
    repeat (3) @(negedge TCK);
    check(READY === 1'b0 && SO === 1'b0, "outputs not low in reset");
    RST_N = 1'b1;
    repeat (2) @(negedge TCK);

    // Dead oscillator from reset
    measure_simple("stopped from reset, gate_sel 0", 0);
    measure_simple("stopped from reset, gate_sel 3", 3);

    // Sweep every gate length
    $display("freq_meter bench: gate sweep");
    for (int f = 0; f < 4; f++) begin
      for (int code = 0; code < 8; code++) begin
        clock_start(frequencies[f]);
        measure_steady($sformatf("%0.1f MHz, gate_sel %0d", frequencies[f], code), code);
      end
    end

    // Stale count after the clock dies
    // Stop the clock after the last count but before the counter clear, so
    // no CLK_DIV edge is left to clear it
    $display("freq_meter bench: stopped clocks");
    clock_start(125.0);
    measure("125 MHz, stopped after the gate", 2, 1, CLOCK_STOP, GateDelay + gate_cycles(2) + 2,
            value, expected);
    check_outputs("125 MHz, stopped after the gate");
    check(value >= 159 && value <= 161,
          $sformatf("125 MHz, stopped after the gate: count %0d, expected 160", value));
    measure_simple("stopped after a good run", 2);

    clock_start(125.0);
    measure("stop in the gate", 4, 1, CLOCK_STOP, GateDelay + 100, value, expected);
    check_outputs("stop in the gate");
    check(value > 240 && value < 255, $sformatf("stop in the gate: count %0d, expected about 250",
                                                value));
    measure_simple("stopped after a stop in the gate", 4);
    clock_start(125.0);
    measure_steady("125 MHz after the restart", 4);

    // START while a measurement runs
    $display("freq_meter bench: START edges while busy");
    clock_start(125.0);
    cycles = gate_cycles(3);
    measure("START again in the gate", 3, 1, START_PULSE, GateDelay + cycles / 2 - 3, value,
            expected);
    expect_quiet("START again in the gate", cycles + 24);
    measure("START again in the wait", 3, 1, START_PULSE, cycles + GateDelay, value, expected);
    expect_quiet("START again in the wait", cycles + 24);
    measure("START again in the readout", 3, 1, START_PULSE, cycles + 12, value, expected);
    expect_quiet("START again in the readout", cycles + 24);
    measure("START again in the last readout cycle", 3, 1, START_PULSE, cycles + 19, value,
            expected);
    expect_quiet("START again in the last readout cycle", cycles + 24);
    check_outputs("START while busy");

    // START held through the readout and beyond
    measure("START held high", 3, cycles + 80 + cycles + 30, NONE, 0, value, expected);
    expect_quiet("START held high", cycles + 40);
    repeat (4) @(negedge TCK);
    measure_steady("START released and raised again", 3);

    // Reset in the gate and in the readout
    $display("freq_meter bench: reset mid-measurement");
    for (int phase = 0; phase < 2; phase++) begin
      cycles = gate_cycles(2);
      @(negedge TCK);
      GATE_SEL = 3'd2;
      START = 1'b1;
      @(negedge TCK);
      START = 1'b0;
      repeat (phase == 0 ? GateDelay + cycles / 2 : GateDelay + cycles + 12) @(negedge TCK);
      if (phase == 1) check(READY === 1'b1, "reset in the readout: READY was not high");
      reset_pulse();
      expect_quiet(phase == 0 ? "reset in the gate" : "reset in the readout", cycles + 24);
      measure_steady("measurement after the reset", 2);
    end

    // Count to full scale
    $display("freq_meter bench: saturation");
    clock_start(250.0);
    measure_steady("250 MHz, gate_sel 6", 6);
    measure_steady("250 MHz, gate_sel 7", 7);
    clock_start(199.5);
    measure_steady("199.5 MHz, gate_sel 6", 6);

    // Test mode off
    $display("freq_meter bench: TEST_EN");
    clock_start(125.0);
    @(negedge TCK);
    TEST_EN = 1'b0;
    repeat (3) @(negedge TCK);
    START = 1'b1;
    repeat (2) @(negedge TCK);
    START = 1'b0;
    expect_quiet("START with TEST_EN low", gate_cycles(0) + 24);
    TEST_EN = 1'b1;
    repeat (3) @(negedge TCK);
    measure_steady("TEST_EN high again", 0);
    START = 1'b1;
    @(negedge TCK);
    START = 1'b0;
    repeat (GateDelay + gate_cycles(0) + ReadyDelay + 3) @(negedge TCK);
    check(READY === 1'b1, "TEST_EN drop: READY was not high");
    TEST_EN = 1'b0;
    repeat (3) @(negedge TCK);
    check(READY === 1'b0 && SO === 1'b0, "TEST_EN drop: outputs not low");
    repeat (20) @(negedge TCK);
    check(READY === 1'b0 && SO === 1'b0, "TEST_EN drop: outputs did not stay low");
    TEST_EN = 1'b1;
    repeat (3) @(negedge TCK);
    check_outputs("TEST_EN drop");
    measure_steady("after TEST_EN returns", 1);

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
