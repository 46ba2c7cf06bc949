// Self-checking testbench of sar_ctrl against an ideal comparator and array.
`timescale 1ns / 1ps
module sar_ctrl_tb;

  logic       clk = 1'b0;
  logic       en = 1'b0;
  logic       test = 1'b0;
  logic       scan_in = 1'b0;
  logic       dp, dn;
  logic       sample, top_rst, latch, valid, decision;
  logic [7:0] code, data;

  integer     level;                 // input in LSB, 0 to 255
  integer     failures = 0;
  integer     words = 0;
  logic       held;                  // SR latch output

  sar_ctrl dut (.*);

  always #500 clk = ~clk;

  // IDEAL COMPARATOR
  // The array puts the trial at code; the latch decides on the rising edge of latch.
  initial held = 1'b0;
  always @(posedge latch) held <= (level >= code);
  assign dp = held;
  assign dn = ~held;

  // CHECKS
  task automatic expect_word(input integer expected);
    begin
      @(posedge valid);
      #1;
      words = words + 1;
      if (data !== expected[7:0]) begin
        failures = failures + 1;
        $display("FAIL: level %0d gave %0d, expected %0d", level, data, expected);
      end
    end
  endtask

  task automatic shift_code(input logic [7:0] forced);
    integer bit_index;
    begin
      for (bit_index = 7; bit_index >= 0; bit_index = bit_index - 1) begin
        scan_in = forced[bit_index];
        @(posedge clk);
        #1;
      end
    end
  endtask

  integer index;
  integer levels[0:15];
  integer frame_cycles;

  initial begin
    levels[0] = 1;    levels[1] = 254;  levels[2] = 18;   levels[3] = 237;
    levels[4] = 35;   levels[5] = 220;  levels[6] = 52;   levels[7] = 203;
    levels[8] = 68;   levels[9] = 187;  levels[10] = 85;  levels[11] = 170;
    levels[12] = 102; levels[13] = 153; levels[14] = 119; levels[15] = 136;

    // RESET
    level = 0;
    repeat (3) @(posedge clk);
    #1;
    if (sample !== 1'b0 || top_rst !== 1'b0 || valid !== 1'b0 || latch !== 1'b0) begin
      failures = failures + 1;
      $display("FAIL: outputs not low in reset");
    end

    // CONVERSIONS
    @(negedge clk);
    en = 1'b1;
    for (index = 0; index < 16; index = index + 1) begin
      level = levels[index];
      expect_word(levels[index]);
    end
    level = 0;
    expect_word(0);
    level = 255;
    expect_word(255);

    // ABANDONED WORD
    level = 100;
    @(posedge valid);
    repeat (5) @(posedge clk);
    #1 en = 1'b0;
    #1;
    if (sample !== 1'b0 || latch !== 1'b0 || valid !== 1'b0) begin
      failures = failures + 1;
      $display("FAIL: en low did not reset at once");
    end
    repeat (20) begin
      @(posedge clk);
      if (valid) begin
        failures = failures + 1;
        $display("FAIL: a word was given in power-down");
      end
    end

    // TEST MODE
    // scan bits are taken from the third rising edge after test and en rise
    @(negedge clk);
    en = 1'b1;
    test = 1'b1;
    repeat (2) @(posedge clk);
    #1;
    shift_code(8'd128);
    scan_in = 1'b0;
    while (!valid) begin
      @(posedge clk);
      #1;
    end
    for (index = 0; index < 4; index = index + 1) begin
      level = (index % 2) ? 127 : 128;
      frame_cycles = 0;
      do begin
        @(posedge clk);
        #1;
        frame_cycles = frame_cycles + 1;
      end while (!valid);
      if (decision !== (level >= 128)) begin
        failures = failures + 1;
        $display("FAIL: test frame at level %0d decided %b", level, decision);
      end
      if (frame_cycles != 3) begin
        failures = failures + 1;
        $display("FAIL: test frame took %0d cycles", frame_cycles);
      end
    end

    // RELOAD AND RETURN
    @(negedge clk);
    test = 1'b0;
    repeat (3) @(posedge clk);
    @(negedge clk);
    test = 1'b1;
    repeat (2) @(posedge clk);
    #1;
    shift_code(8'd64);
    level = 63;
    while (!valid) @(posedge clk);
    #1;
    if (decision !== 1'b0) begin
      failures = failures + 1;
      $display("FAIL: reloaded code 64 at level 63 decided 1");
    end
    @(negedge clk);
    test = 1'b0;
    level = 77;
    repeat (4) @(posedge clk);
    expect_word(77);

    $display("logic bench: %0d words, %0d failures", words, failures);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #2000000;
    $display("FAIL: time-out");
    $display("failures = %0d", failures + 1);
    $finish;
  end

endmodule
