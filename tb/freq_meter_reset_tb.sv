// Frequency meter reset test

`timescale 1ns / 1ps

module freq_meter_reset_tb;

  localparam real TckPeriod = 20.0;
  localparam real DivPeriod = 8.0;

  logic       TCK = 1'b0;
  logic       RST_N;
  logic       TEST_EN = 1'b1;
  logic       START = 1'b0;
  logic [2:0] GATE_SEL = 3'd0;
  logic       CLK_DIV = 1'b0;
  wire        SO;
  wire        READY;

  bit         tck_run = 1'b0;
  bit         div_run = 1'b0;
  int         unknown_outputs = 0;
  int         samples = 0;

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

  // Generate the clocks on request
  always begin
    wait (tck_run);
    #(TckPeriod / 2.0) TCK = 1'b1;
    #(TckPeriod / 2.0) TCK = 1'b0;
  end

  always begin
    wait (div_run);
    #(DivPeriod / 2.0) CLK_DIV = 1'b1;
    #(DivPeriod / 2.0) CLK_DIV = 1'b0;
  end

  function automatic bit known(input logic level);
    return level === 1'b0 || level === 1'b1;
  endfunction

  // Count the unknown outputs
  task automatic sample(input string label);
    samples++;
    if (!known(SO)) unknown_outputs++;
    if (!known(READY)) unknown_outputs++;
    if (!known(SO) || !known(READY))
      $display("[%8.1f ns] %s: SO = %b, READY = %b", $realtime, label, SO, READY);
  endtask

  task automatic sample_cycles(input string label, input int cycles);
    repeat (cycles) begin
      @(negedge TCK);
      sample(label);
    end
    $display("[%8.1f ns] %s: sampled %0d cycles, SO = %b, READY = %b", $realtime, label, cycles,
             SO, READY);
  endtask

  initial begin
    // Assert reset with both clocks still
    RST_N = 1'b0;
    #5;
    sample("in reset, clocks still");
    $display("[%8.1f ns] reset asserted with the clocks still: SO = %b, READY = %b", $realtime,
             SO, READY);

    // Run the clocks in reset
    tck_run = 1'b1;
    div_run = 1'b1;
    sample_cycles("in reset, clocks running", 4);

    // Release with CLK_DIV running
    RST_N = 1'b1;
    sample_cycles("out of reset, CLK_DIV running", 8);

    // Reset again and release with CLK_DIV stopped
    RST_N = 1'b0;
    div_run = 1'b0;
    #1;
    sample("in reset, CLK_DIV stopping");
    sample_cycles("in reset, CLK_DIV stopped", 4);
    RST_N = 1'b1;
    sample_cycles("out of reset, CLK_DIV stopped", 8);

    // Reset with START held and test mode off
    RST_N = 1'b0;
    START = 1'b1;
    TEST_EN = 1'b0;
    sample_cycles("in reset, START high, TEST_EN low", 4);
    RST_N = 1'b1;
    sample_cycles("out of reset, TEST_EN low", 8);
    TEST_EN = 1'b1;
    sample_cycles("out of reset, START held", 8);

    $display("%0d samples of 2 outputs", samples);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish(0);
  end

endmodule
