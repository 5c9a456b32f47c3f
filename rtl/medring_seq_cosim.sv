// d_cosim view of the sequencer core, with one input and one output vector.

`timescale 1ns / 1ps

module medring_seq_cosim (
  input  logic [2:0] inputs,   // GCLK, RST_N, EN
  output logic [5:0] outputs   // GATE_EN, BIAS_EN, LOOP_EN, PRE_EN, DRV_EN, READY
);

  medring_seq_core core (
    .GCLK   (inputs[2]),
    .RST_N  (inputs[1]),
    .EN     (inputs[0]),
    .GATE_EN(outputs[5]),
    .BIAS_EN(outputs[4]),
    .LOOP_EN(outputs[3]),
    .PRE_EN (outputs[2]),
    .DRV_EN (outputs[1]),
    .READY  (outputs[0])
  );

endmodule
