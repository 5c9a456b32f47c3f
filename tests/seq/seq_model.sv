`timescale 1ns / 1ps

package seq_model_pkg;

  typedef enum int {
    PHASE_OFF,
    PHASE_BIAS,
    PHASE_CHARGE,
    PHASE_SETTLE,
    PHASE_READY
  } phase_t;

endpackage

module seq_model
  import seq_model_pkg::*;
(
  input  logic   CLK,
  input  logic   RST_N,
  input  logic   EN,
  output logic   BIAS_EN,
  output logic   LOOP_EN,
  output logic   PRE_EN,
  output logic   DRV_EN,
  output logic   READY,
  output logic   GATE_EN,
  output phase_t phase,
  output int     cycles,      // edges spent in the phase so far
  output logic   first,       // synchroniser stages
  output logic   second,
  output logic   hold         // gate hold across the synchroniser's hand-overs
);

  localparam int BIAS_LENGTH   = 5;
  localparam int CHARGE_LENGTH = 6;
  localparam int SETTLE_LENGTH = 6;
  localparam int DRIVE_LEAD    = 2;

  logic model_clock;

  // CLOCK GATE
  // The gate opens on EN itself, so EN rising while CLK is high gives an
  // edge at once that reaches the first synchroniser stage.
  assign GATE_EN = EN | hold | BIAS_EN;
  assign model_clock = CLK & GATE_EN;

  // STATE TABLE
  always @(posedge model_clock or negedge RST_N)
    if (!RST_N) begin
      first   <= 1'b0;
      second  <= 1'b0;
      hold    <= 1'b0;
      phase   <= PHASE_OFF;
      cycles  <= 0;
      BIAS_EN <= 1'b0;
      LOOP_EN <= 1'b0;
      PRE_EN  <= 1'b0;
      DRV_EN  <= 1'b0;
      READY   <= 1'b0;
    end else begin
      phase_t next;
      int     count;

      next  = phase;
      count = cycles + 1;

      case (phase)
        PHASE_OFF:
          if (second) begin
            next  = PHASE_BIAS;
            count = 0;
          end

        PHASE_BIAS:
          if (!second)
            next = PHASE_OFF;
          else if (cycles == BIAS_LENGTH - 1) begin
            next  = PHASE_CHARGE;
            count = 0;
          end

        PHASE_CHARGE:
          if (!second)
            next = PHASE_OFF;
          else if (cycles == CHARGE_LENGTH - 1) begin
            next  = PHASE_SETTLE;
            count = 0;
          end

        // A drop after DRV_EN has risen takes DRV_EN down first and restarts SETTLE
        PHASE_SETTLE:
          if (!second) begin
            if (DRV_EN)
              count = 0;
            else
              next = PHASE_OFF;
          end else if (cycles == SETTLE_LENGTH - 1) begin
            next  = PHASE_READY;
            count = 0;
          end

        PHASE_READY:
          if (!second) begin
            next  = PHASE_SETTLE;
            count = 0;
          end
      endcase

      if (next == PHASE_OFF)
        count = 0;

      first   <= EN;
      second  <= first;
      hold    <= EN | first | second;
      phase   <= next;
      cycles  <= count;
      BIAS_EN <= next != PHASE_OFF;
      LOOP_EN <= next == PHASE_CHARGE || next == PHASE_SETTLE || next == PHASE_READY;
      PRE_EN  <= next == PHASE_CHARGE;
      DRV_EN  <= next == PHASE_READY || (next == PHASE_SETTLE && count >= SETTLE_LENGTH - DRIVE_LEAD);
      READY   <= next == PHASE_READY;
    end

endmodule
