// Frequency meter for ngspice d_cosim

`timescale 1ns / 1ps

module freq_meter_cosim (
    input  logic [7:0] inputs,   // {GATE_SEL[2:0], START, TEST_EN, RST_N, CLK_DIV, TCK}
    output logic [1:0] outputs   // {READY, SO}
);

  freq_meter meter (
      .TCK     (inputs[0]),
      .CLK_DIV (inputs[1]),
      .RST_N   (inputs[2]),
      .TEST_EN (inputs[3]),
      .START   (inputs[4]),
      .GATE_SEL(inputs[7:5]),
      .SO      (outputs[0]),
      .READY   (outputs[1])
  );

endmodule
