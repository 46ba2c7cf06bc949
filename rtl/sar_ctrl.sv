// Successive-approximation control of bandtag-sar, with its production-test mode and its asynchronous decisions.
`timescale 1ns / 1ps
module sar_ctrl (
    input  logic       clk,
    input  logic       en,                 // low: power-down and reset
    input  logic       async_en = 1'b0,    // mode, taken as the reset is released
    input  logic       test,
    input  logic       scan_in,
    input  logic       dp,                 // comparator: input above the trial
    input  logic       dn,
    input  logic       done = 1'b0,        // comparator: decision complete
    input  logic       settled = 1'b0,     // end of the settling delay
    output logic       sample,
    output logic       top_rst,
    output logic       latch,              // comparator clock, high to evaluate
    output logic       go,                 // starts the settling delay
    output logic       wake,               // comparator's preamplifier on
    output logic [7:0] code,
    output logic [7:0] data,
    output logic       valid,
    output logic       decision
);

  // The defaults hold the ten-clock mode where an older wrapper leaves the new inputs open.

  logic       clocked_latch;
  logic       arm;                         // decision window of the asynchronous mode
  logic       awake;
  logic [7:0] code_register;
  logic [7:0] trial;

  sar_sequence clocked (
      .clk          (clk),
      .en           (en),
      .async_en     (async_en),
      .test         (test),
      .scan_in      (scan_in),
      .dp           (dp),
      .trial        (trial),
      .sample       (sample),
      .top_rst      (top_rst),
      .clocked_latch(clocked_latch),
      .arm          (arm),
      .awake        (awake),
      .code         (code_register),
      .data         (data),
      .valid        (valid),
      .decision     (decision)
  );

  // ASYNCHRONOUS DECISIONS
  // done clocks the trial register and the count of decisions, which arm clears between windows.
  // When a decision never completes (done stuck low or stuck high), the register keeps the bits
  // decided so far, a 1 on the pending trial bit and 0 below it, and the tenth clock takes that as
  // the word. Stuck from the first decision the word is 128 (1000_0000).
  logic [3:0] decided;
  logic [2:0] trial_index;
  logic       deciding;

  assign trial_index = 3'(4'd7 - decided);
  assign deciding    = arm & ~decided[3];

  always_ff @(posedge done or negedge arm) begin
    if (!arm) begin
      trial   <= 8'b1000_0000;
      decided <= 4'd0;
    end else if (!decided[3]) begin
      trial[trial_index] <= dp;
      if (trial_index != 3'd0) trial[trial_index - 3'd1] <= 1'b1;
      decided <= decided + 4'd1;
    end
  end

  // OUTPUTS
  // The code lines switch between two equal words: arm rises as both hold the MSB trial and
  // falls as the clocked register takes the trial register's word.
  assign code  = arm ? trial : code_register;
  assign go    = deciding & ~done;
  assign latch = clocked_latch | (settled & deciding);
  assign wake  = awake & ~decided[3];

  logic unused;
  assign unused = dn;

endmodule

// Clocked sequence: synchronizers, conversion and test-mode frames, clocked registers.
module sar_sequence (
    input  logic       clk,
    input  logic       en,
    input  logic       async_en,
    input  logic       test,
    input  logic       scan_in,
    input  logic       dp,
    input  logic [7:0] trial,
    output logic       sample,
    output logic       top_rst,
    output logic       clocked_latch,
    output logic       arm,
    output logic       awake,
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
  // async_en is a static pin, taken at the two edges that release the reset and held until en falls.
  logic [1:0] reset_sync;
  logic [1:0] test_sync;
  logic       running;
  logic       async_mode;

  always_ff @(posedge clk or negedge en) begin
    if (!en) begin
      reset_sync <= 2'b00;
      test_sync  <= 2'b00;
      async_mode <= 1'b0;
    end else begin
      reset_sync <= {reset_sync[0], 1'b1};
      test_sync  <= {test_sync[0], test};
      if (!running) async_mode <= async_en;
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
  logic       forced_load;

  assign test_mode   = test_sync[1];
  assign trial_bit   = 3'(4'd9 - step);
  assign forced_load = test_mode && (mode == CONVERT || (mode == SHIFT && step != 4'd8));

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
      decision     <= 1'b0;
      arm          <= 1'b0;
      awake        <= 1'b0;
    end else begin
      decision <= dp;
      valid    <= 1'b0;
      awake    <= 1'b1;

      case (mode)
        CONVERT: begin
          if (test_mode) begin
            // a conversion in progress is abandoned; this edge takes the first scan bit
            mode         <= SHIFT;
            step         <= 4'd1;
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
            step <= step + 4'd1;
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

      // ASYNCHRONOUS MODE
      // The handshake clocks the comparator from the MSB trial to the tenth clock, and the clocked
      // code register holds still until it takes the word from the trial register.
      arm <= async_mode && mode == CONVERT && !test_mode && step != 4'd0 && step != 4'd9;
      if (async_mode && mode == CONVERT) latch_enable <= 1'b0;
      if (arm) begin
        code <= code;
        if (step == 4'd9 && !test_mode) begin
          code <= trial;
          data <= trial;
        end
      end
    end
  end

  // SCAN REGISTER
  // It loads only in test mode, so its clock is gated.
  logic forced_clock;

  sg13g2_lgcp_1 forced_gate (
      .GCLK(forced_clock),
      .CLK (clk),
      .GATE(forced_load)
  );

  always_ff @(posedge forced_clock or negedge running) begin
    if (!running) forced <= 8'd0;
    else forced <= {forced[6:0], scan_in};
  end

  // LATCH CLOCK
  // The enable changes just after a rising edge, while the low phase is closed, so the gate cannot glitch.
  // The gate is a kit cell, so synthesis cannot merge it with the asynchronous term behind an
  // inverter, which left the enable 0.05 ns short of clk at the fast corner.
  sg13g2_nor2b_1 latch_gate (
      .Y  (clocked_latch),
      .A  (clk),
      .B_N(latch_enable)
  );

endmodule
