// Wake-up sequencer of the medring driver, with its clock gate.

`timescale 1ns / 1ps

// SYNTHESIS TOP
module medring_seq (
  input  logic CLK,
  input  logic RST_N,
  input  logic EN,
  output logic BIAS_EN,
  output logic LOOP_EN,
  output logic PRE_EN,
  output logic DRV_EN,
  output logic READY
);

  logic gated_clock;
  logic gate_enable;

  // The clock stops in OFF. A plain and2 is used because a latch-based gate
  // would keep its own latch toggling at 250 MHz in power-down.
  sky130_fd_sc_hd__and2_1 clock_gate (
    .A(CLK),
    .B(gate_enable),
    .X(gated_clock)
  );

  medring_seq_core core (
    .GCLK   (gated_clock),
    .RST_N  (RST_N),
    .EN     (EN),
    .BIAS_EN(BIAS_EN),
    .LOOP_EN(LOOP_EN),
    .PRE_EN (PRE_EN),
    .DRV_EN (DRV_EN),
    .READY  (READY),
    .GATE_EN(gate_enable)
  );

endmodule

// CLOCKED CORE
module medring_seq_core (
  input  logic GCLK,
  input  logic RST_N,
  input  logic EN,
  output logic BIAS_EN,
  output logic LOOP_EN,
  output logic PRE_EN,
  output logic DRV_EN,
  output logic READY,
  output logic GATE_EN
);

  localparam int BIAS_CYCLES   = 5;
  localparam int CHARGE_CYCLES = 6;
  localparam int SETTLE_CYCLES = 6;
  localparam int DRIVE_LEAD    = 2;   // SETTLE cycles with DRV_EN high before READY

  typedef enum logic [2:0] {
    STATE_OFF,
    STATE_BIAS,
    STATE_CHARGE,
    STATE_SETTLE,
    STATE_READY
  } state_t;

  state_t     state, state_next;
  logic [2:0] count, count_next;
  logic       enable_meta, enable_sync, enable_hold;

  // EN synchroniser
  always_ff @(posedge GCLK or negedge RST_N)
    if (!RST_N) begin
      enable_meta <= 1'b0;
      enable_sync <= 1'b0;
    end else begin
      enable_meta <= EN;
      enable_sync <= enable_meta;
    end

  // Gate hold
  // High on every edge after one that saw EN or either synchroniser stage high,
  // so it covers both stages and stays high through their hand-overs.
  always_ff @(posedge GCLK or negedge RST_N)
    if (!RST_N)
      enable_hold <= 1'b0;
    else
      enable_hold <= EN | enable_meta | enable_sync;

  // Next state
  always_comb begin
    state_next = state;
    count_next = (count == '0) ? count : count - 3'd1;

    unique case (state)
      STATE_OFF:
        if (enable_sync) begin
          state_next = STATE_BIAS;
          count_next = 3'(BIAS_CYCLES - 1);
        end

      STATE_BIAS:
        if (!enable_sync) begin
          state_next = STATE_OFF;
        end else if (count == '0) begin
          state_next = STATE_CHARGE;
          count_next = 3'(CHARGE_CYCLES - 1);
        end

      STATE_CHARGE:
        if (!enable_sync) begin
          state_next = STATE_OFF;
        end else if (count == '0) begin
          state_next = STATE_SETTLE;
          count_next = 3'(SETTLE_CYCLES - 1);
        end

      // Once DRV_EN is up, power-down restarts the SETTLE count, so DRV_EN
      // falls a cycle ahead of the bias and the loop as it does from READY.
      STATE_SETTLE:
        if (!enable_sync) begin
          if (count < 3'(DRIVE_LEAD))
            count_next = 3'(SETTLE_CYCLES - 1);
          else
            state_next = STATE_OFF;
        end else if (count == '0) begin
          state_next = STATE_READY;
        end

      // Power-down leaves READY through one SETTLE cycle, so READY and
      // DRV_EN fall a clock ahead of the bias and the loop.
      STATE_READY:
        if (!enable_sync) begin
          state_next = STATE_SETTLE;
          count_next = 3'(SETTLE_CYCLES - 1);
        end

      default: begin
        state_next = STATE_OFF;
        count_next = '0;
      end
    endcase

    if (state_next == STATE_OFF)
      count_next = '0;
  end

  // State and registered outputs
  always_ff @(posedge GCLK or negedge RST_N)
    if (!RST_N) begin
      state   <= STATE_OFF;
      count   <= '0;
      BIAS_EN <= 1'b0;
      LOOP_EN <= 1'b0;
      PRE_EN  <= 1'b0;
      DRV_EN  <= 1'b0;
      READY   <= 1'b0;
    end else begin
      state   <= state_next;
      count   <= count_next;
      BIAS_EN <= state_next != STATE_OFF;
      LOOP_EN <= state_next != STATE_OFF && state_next != STATE_BIAS;
      PRE_EN  <= state_next == STATE_CHARGE;
      DRV_EN  <= state_next == STATE_READY
                 || (state_next == STATE_SETTLE && count_next < 3'(DRIVE_LEAD));
      READY   <= state_next == STATE_READY;
    end

  // Clock gate enable
  // BIAS_EN is the one flop that is high in every state but OFF, so it stands
  // for "state is not OFF" without a decode that could glitch. The hold keeps
  // the clock running until a short EN pulse that the synchroniser caught has
  // been carried to BIAS and back to OFF. The synchroniser stages themselves
  // stay out of the OR: on the edge that hands a caught pulse from the first
  // to the second, one falls as the other rises, and the routed netlist let the
  // OR dip while CLK was high.
  assign GATE_EN = EN | enable_hold | BIAS_EN;

endmodule
