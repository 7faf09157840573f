`timescale 1ns / 1ps
`default_nettype none

module csa_sequencer #(
    parameter int OPEN = 4,
    parameter int SETTLE = 16,
    parameter int STROBES = 4
) (
    input  wire logic       TM,
    input  wire logic       CLK,
    output logic            LADDER_EN,
    output logic            SHUNT_OFF,
    output logic            TIE_EN,
    output logic      [3:0] TAP,
    output logic            STROBE
);

  typedef enum logic [2:0] {
    IDLE,
    OPENING,
    SELECT,
    SAMPLE,
    BREAK,
    CLOSE,
    DONE
  } step_t;

  logic tm_meta, tm_sync;
  step_t step, step_next;
  logic [4:0] count, count_next;
  logic [1:0] tap, tap_next;
  logic ladder_next, shunt_next, tie_next, strobe_next;
  logic [3:0] taps_next;

  // TM's rise reaches the sequence through two flops, its fall clears every flop at once
  always_ff @(posedge CLK or negedge TM)
    if (!TM) {tm_meta, tm_sync} <= 2'b00;
    else {tm_meta, tm_sync} <= {1'b1, tm_meta};

  always_comb begin
    step_next  = step;
    count_next = count + 5'd1;
    tap_next   = tap;
    case (step)
      IDLE: begin
        count_next = '0;
        if (tm_sync) step_next = OPENING;
      end
      OPENING:
      if (count == 5'(OPEN - 1)) begin
        step_next  = SELECT;
        count_next = '0;
      end
      SELECT:
      if (count == 5'(SETTLE - 1)) begin
        step_next  = SAMPLE;
        count_next = '0;
      end
      SAMPLE:
      if (count == 5'(STROBES - 1)) begin
        step_next  = BREAK;
        count_next = '0;
      end
      BREAK: begin
        count_next = '0;
        if (tap == 2'd3) step_next = CLOSE;
        else begin
          step_next = SELECT;
          tap_next  = tap + 2'd1;
        end
      end
      CLOSE: begin
        count_next = '0;
        step_next  = DONE;
      end
      default: count_next = '0;
    endcase
  end

  // outputs decoded from the next step and registered, so no line glitches between steps
  always_comb begin
    shunt_next  = 1'b0;
    ladder_next = 1'b0;
    tie_next    = 1'b0;
    strobe_next = 1'b0;
    taps_next   = 4'b0000;
    case (step_next)
      OPENING: {shunt_next, ladder_next} = 2'b11;
      SELECT: begin
        {shunt_next, ladder_next, tie_next} = 3'b111;
        taps_next = 4'b0001 << tap_next;
      end
      SAMPLE: begin
        {shunt_next, ladder_next, tie_next, strobe_next} = 4'b1111;
        taps_next = 4'b0001 << tap_next;
      end
      BREAK: {shunt_next, ladder_next, tie_next} = 3'b111;
      CLOSE: shunt_next = 1'b1;
      default: ;
    endcase
  end

  always_ff @(posedge CLK or negedge TM)
    if (!TM) begin
      step      <= IDLE;
      count     <= '0;
      tap       <= '0;
      SHUNT_OFF <= 1'b0;
      LADDER_EN <= 1'b0;
      TIE_EN    <= 1'b0;
      TAP       <= 4'b0000;
      STROBE    <= 1'b0;
    end else begin
      step      <= step_next;
      count     <= count_next;
      tap       <= tap_next;
      SHUNT_OFF <= shunt_next;
      LADDER_EN <= ladder_next;
      TIE_EN    <= tie_next;
      TAP       <= taps_next;
      STROBE    <= strobe_next;
    end

endmodule

`default_nettype wire
