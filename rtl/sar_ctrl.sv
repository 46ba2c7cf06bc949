// Successive-approximation control of bandtag-sar, with its production-test mode.
`timescale 1ns / 1ps
module sar_ctrl (
    input  logic       clk,
    input  logic       en,        // low: power-down and reset
    input  logic       test,
    input  logic       scan_in,
    input  logic       dp,        // comparator: input above the trial
    input  logic       dn,
    output logic       sample,
    output logic       top_rst,
    output logic       latch,     // comparator clock, high to evaluate
    output logic [7:0] code,
    output logic [7:0] data,
    output logic       valid,
    output logic       decision
);

  typedef enum logic [1:0] {
    CONVERT,
    SHIFT,
    FRAME
  } mode_t;

  // RESET AND TEST SYNCHRONIZERS
  // Both are cleared at once by en low and released on the clock, so en and test may rise together.
  logic [1:0] reset_sync;
  logic [1:0] test_sync;
  logic       running;

  always_ff @(posedge clk or negedge en) begin
    if (!en) begin
      reset_sync <= 2'b00;
      test_sync  <= 2'b00;
    end else begin
      reset_sync <= {reset_sync[0], 1'b1};
      test_sync  <= {test_sync[0], test};
    end
  end

  assign running = reset_sync[1];

  // SEQUENCE
  mode_t      mode;
  logic [3:0] step;                 // conversion cycle 0 to 9, or frame cycle 0 to 2, or shift count
  logic       latch_enable;
  logic [7:0] forced;

  logic       test_mode;
  logic [2:0] trial_bit;

  assign test_mode = test_sync[1];
  assign trial_bit = 3'(4'd9 - step);

  always_ff @(posedge clk or negedge running) begin
    if (!running) begin
      mode         <= CONVERT;
      step         <= 4'd0;
      sample       <= 1'b0;
      top_rst      <= 1'b0;
      latch_enable <= 1'b0;
      code         <= 8'd0;
      data         <= 8'd0;
      valid        <= 1'b0;
      forced       <= 8'd0;
      decision     <= 1'b0;
    end else begin
      decision <= dp;
      valid    <= 1'b0;

      case (mode)
        CONVERT: begin
          if (test_mode) begin
            // a conversion in progress is abandoned; this edge takes the first scan bit
            mode         <= SHIFT;
            step         <= 4'd1;
            forced       <= {forced[6:0], scan_in};
            sample       <= 1'b0;
            top_rst      <= 1'b0;
            latch_enable <= 1'b0;
          end else if (!sample && step == 4'd0) begin
            // first cycle after reset, or after test mode
            sample  <= 1'b1;
            top_rst <= 1'b1;
          end else if (step == 4'd1) begin
            step         <= 4'd2;
            sample       <= 1'b0;
            top_rst      <= 1'b0;
            latch_enable <= 1'b1;
            code         <= 8'b1000_0000;
          end else if (step == 4'd9) begin
            data         <= {code[7:1], dp};
            valid        <= 1'b1;
            code         <= {code[7:1], dp};
            step         <= 4'd0;
            sample       <= 1'b1;
            top_rst      <= 1'b1;
            latch_enable <= 1'b0;
          end else if (step == 4'd0) begin
            step <= 4'd1;
          end else begin
            code[trial_bit]        <= dp;
            code[trial_bit - 3'd1] <= 1'b1;
            step                   <= step + 4'd1;
          end
        end

        SHIFT: begin
          if (!test_mode) begin
            mode <= CONVERT;
            step <= 4'd0;
          end else if (step == 4'd8) begin
            mode    <= FRAME;
            step    <= 4'd0;
            sample  <= 1'b1;
            top_rst <= 1'b1;
          end else begin
            forced <= {forced[6:0], scan_in};
            step   <= step + 4'd1;
          end
        end

        FRAME: begin
          if (!test_mode) begin
            mode         <= CONVERT;
            step         <= 4'd0;
            sample       <= 1'b0;
            top_rst      <= 1'b0;
            latch_enable <= 1'b0;
          end else if (step == 4'd0) begin
            step <= 4'd1;
          end else if (step == 4'd1) begin
            step         <= 4'd2;
            sample       <= 1'b0;
            top_rst      <= 1'b0;
            latch_enable <= 1'b1;
            code         <= forced;
          end else begin
            // the decision of this frame is registered at this edge and marked by valid
            step         <= 4'd0;
            sample       <= 1'b1;
            top_rst      <= 1'b1;
            latch_enable <= 1'b0;
            valid        <= 1'b1;
          end
        end

        default: mode <= CONVERT;
      endcase
    end
  end

  // LATCH CLOCK
  // The enable changes just after a rising edge, while the low phase is closed, so the gate cannot glitch.
  assign latch = latch_enable & ~clk;

  logic unused;
  assign unused = dn;

endmodule
