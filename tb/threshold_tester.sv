// Bench tester that bisects the code-128 threshold by conversions and then in test mode.
`timescale 1ns / 1ps
module threshold_tester (
    input  logic [11:0] pins_in,    // clk valid decision data[7:0] spare
    output logic [17:0] pins_out    // test scan_in level[15:0]
);

  localparam int STEPS = 12;
  localparam logic [15:0] LOW_START = 16'd30720;   // 120 LSB in 1/256 LSB
  localparam logic [15:0] HIGH_START = 16'd34816;  // 136 LSB

  logic       clk, valid, decision;
  logic [7:0] data;
  assign clk      = pins_in[11];
  assign valid    = pins_in[10];
  assign decision = pins_in[9];
  assign data     = pins_in[8:1];

  logic        test = 1'b0;
  logic        scan_in = 1'b0;
  logic [15:0] low = LOW_START;
  logic [15:0] high = HIGH_START;
  logic [15:0] level;
  assign level    = 16'((32'(low) + 32'(high)) / 2);
  assign pins_out = {test, scan_in, level};

  typedef enum logic [2:0] {
    SKIP,
    CONVERT,
    ENTER,
    SHIFT,
    FRAMES,
    DONE
  } phase_t;

  phase_t     phase = SKIP;
  integer     step = 0;
  integer     shift_count = 0;
  logic [7:0] forced = 8'd128;
  logic        reported = 1'b0;

  // Each valid strobe closes a decision and starts the sampling of the next one, so the level
  // is moved at that edge and the next word or frame sees it.
  always @(posedge clk) begin
    case (phase)
      SKIP: if (valid) phase <= CONVERT;

      CONVERT:
      if (valid) begin
        if (data >= 8'd128) high <= level;
        else low <= level;
        step <= step + 1;
        if (step == STEPS - 1) begin
          phase <= ENTER;
        end
      end

      ENTER: begin
        $display("tester: conversion_threshold_code = %0d", level);
        low   <= LOW_START;
        high  <= HIGH_START;
        step  <= 0;
        test  <= 1'b1;
        phase <= SHIFT;
        shift_count <= -1;
      end

      SHIFT: begin
        // the logic takes scan bits from the third rising edge after test rises
        if (shift_count >= 0 && shift_count < 8) scan_in <= forced[7 - shift_count];
        shift_count <= shift_count + 1;
        if (shift_count == 8) begin
          scan_in <= 1'b0;
          phase   <= FRAMES;
        end
      end

      FRAMES:
      if (valid) begin
        if (decision) high <= level;
        else low <= level;
        step <= step + 1;
        if (step == STEPS - 1) begin
          phase <= DONE;
        end
      end

      DONE:
      if (!reported) begin
        $display("tester: test_mode_threshold_code = %0d", level);
        reported <= 1'b1;
      end

      default: phase <= DONE;
    endcase
  end

endmodule
