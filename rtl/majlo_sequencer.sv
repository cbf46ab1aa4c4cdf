`timescale 1ns / 1ps

module majlo_sequencer #(parameter int REPEAT_WIDTH = 10) (
  input  logic clk,
  input  logic rst_n, test_en, dout,
  input  logic [REPEAT_WIDTH-1:0] repeats,
  output logic ladder_en, set_tap, pd_lo, pd_hi, az_sel, hi_sel,
  output logic test_done, test_pass
);

  // ZERO, STEP, HOLD and DONE share bit 2, which gates hi_sel
  typedef enum logic [2:0] {
    IDLE          = 3'd0,
    LADDER        = 3'd1,
    SETTLE_FIRST  = 3'd2,
    SETTLE_SECOND = 3'd3,
    ZERO          = 3'd4,
    STEP          = 3'd5,
    HOLD          = 3'd6,
    DONE          = 3'd7
  } state_t;

  state_t state, state_next;
  logic enable;
  logic high_check, high_check_next;
  logic low_pass, low_pass_next;
  logic pass_next;
  logic [REPEAT_WIDTH-1:0] remaining, remaining_next;
  logic signed [REPEAT_WIDTH:0] margin, margin_next;
  logic signed [REPEAT_WIDTH:0] margin_vote;

  // test_en is taken on the falling edge, so a pin change has half a period to settle
  // and the first step still lands on the next phase-1 edge
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) enable <= 1'b0;
    else enable <= test_en;

  // votes for minus votes against, so a tie fails
  assign margin_vote = (high_check ? !dout : dout) ? margin + 1'b1 : margin - 1'b1;

  // next state
  always_comb begin
    state_next = state;
    high_check_next = high_check;
    low_pass_next = low_pass;
    remaining_next = remaining;
    margin_next = margin;
    pass_next = test_pass;

    if (!enable) begin
      state_next = IDLE;
      high_check_next = 1'b0;
      low_pass_next = 1'b0;
      remaining_next = '0;
      margin_next = '0;
      pass_next = 1'b0;
    end else begin
      case (state)
        IDLE:          state_next = LADDER;
        LADDER:        state_next = SETTLE_FIRST;
        SETTLE_FIRST:  state_next = SETTLE_SECOND;

        SETTLE_SECOND: begin
          state_next = ZERO;
          remaining_next = repeats;
        end

        ZERO:          state_next = STEP;

        // the comparator latched its decision at the end of the step sample
        STEP: begin
          if (remaining > 1) begin
            state_next = HOLD;
            remaining_next = remaining - 1'b1;
            margin_next = margin_vote;
          end else if (!high_check) begin
            state_next = HOLD;
            high_check_next = 1'b1;
            low_pass_next = margin_vote > 0;
            remaining_next = repeats;
            margin_next = '0;
          end else begin
            state_next = DONE;
            pass_next = low_pass && margin_vote > 0;
          end
        end

        HOLD: state_next = ZERO;

        default: state_next = DONE;
      endcase
    end
  end

  // state and registered selects
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state <= IDLE;
      high_check <= 1'b0;
      low_pass <= 1'b0;
      remaining <= '0;
      margin <= '0;
      ladder_en <= 1'b0;
      pd_lo <= 1'b0;
      pd_hi <= 1'b0;
      az_sel <= 1'b0;
      hi_sel <= 1'b0;
      test_done <= 1'b0;
      test_pass <= 1'b0;
    end else begin
      state <= state_next;
      high_check <= high_check_next;
      low_pass <= low_pass_next;
      remaining <= remaining_next;
      margin <= margin_next;
      ladder_en <= state_next != IDLE;
      pd_lo <= state_next == SETTLE_FIRST || state_next == SETTLE_SECOND || state_next == ZERO;
      pd_hi <= state_next == STEP || state_next == HOLD || state_next == DONE;
      az_sel <= state_next == ZERO;
      // hi_sel waits for the next auto-zero, as az_sel does
      hi_sel <= state_next == HOLD ? hi_sel : high_check_next && state_next[2];
      test_done <= state_next == DONE;
      test_pass <= pass_next;
    end

  // the set side moves at the phase-2 start, half a period after the ladder
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) set_tap <= 1'b0;
    else set_tap <= ladder_en;

endmodule
