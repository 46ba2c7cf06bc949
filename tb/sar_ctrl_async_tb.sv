// Self-checking testbench of sar_ctrl's asynchronous decisions against an ideal comparator and delay.
`timescale 1ns / 1ps
module sar_ctrl_async_tb;

  localparam real SETTLE_NS = 300.0;       // settling delay after go rises
  localparam real DECIDE_NS = 5.0;         // comparator, latch rising to dp
  localparam real RESET_NS = 2.0;          // comparator, latch falling to done falling
  localparam real DECISIONS_NS = 4000.0;   // allowed from the end of sampling to the eighth decision

  logic       clk = 1'b0;
  logic       en = 1'b0;
  logic       async_en = 1'b1;
  logic       test = 1'b0;
  logic       scan_in = 1'b0;
  logic       dp, dn;
  logic       done;
  logic       settled;
  logic       sample, top_rst, latch, go, wake, valid, decision;
  logic [7:0] code, data;

  integer     level;                       // input in LSB, 0 to 255
  integer     failures = 0;
  integer     words = 0;

  sar_ctrl dut (.*);

  always #500 clk = ~clk;

  // SETTLING DELAY
  // Inertial, so a go pulse shorter than the delay gives no settled.
  assign #(SETTLE_NS, RESET_NS) settled = go;

  // IDEAL COMPARATOR
  // It decides a few ns after latch rises and then raises done; done falls as latch falls.
  // stuck_after stops done from rising at that decision of a conversion; stuck_high holds it high.
  logic   held = 1'b0;
  logic   complete = 1'b0;
  logic   stuck_high = 1'b0;
  integer stuck_after = -1;
  integer decisions = 0;                   // decisions of the conversion in progress
  realtime code_changed = 0;

  always @(code) code_changed = $realtime;

  always @(posedge latch) begin
    if (!sample && dut.arm && $realtime - code_changed < SETTLE_NS) begin
      failures = failures + 1;
      $display("FAIL: latch %0.1f ns after the code changed", $realtime - code_changed);
    end
    #(DECIDE_NS);
    held = (level >= code);
    #1;
    if (latch && decisions != stuck_after) complete = 1'b1;
    decisions = decisions + 1;
  end

  always @(negedge latch) #(RESET_NS) complete = 1'b0;

  assign dp   = held;
  assign dn   = ~held;
  assign done = complete | stuck_high;

  // DECISION TIME
  realtime sampling_end = 0;
  integer  slow_conversions = 0;
  realtime longest = 0;
  integer  wake_falls = 0;

  always @(negedge sample) begin
    sampling_end = $realtime;
    decisions = 0;
  end

  always @(negedge wake) begin
    if (en && dut.arm) begin
      wake_falls = wake_falls + 1;
      if ($realtime - sampling_end > longest) longest = $realtime - sampling_end;
      if ($realtime - sampling_end > DECISIONS_NS) begin
        slow_conversions = slow_conversions + 1;
        $display("FAIL: eighth decision %0.1f ns after sampling", $realtime - sampling_end);
      end
    end
  end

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
      if (sample !== 1'b1 || wake !== 1'b1) begin
        failures = failures + 1;
        $display("FAIL: word at level %0d not at the start of sampling with wake high", level);
      end
    end
  endtask

  // The defined word of a decision that never completes: decided bits, the trial bit, zeros.
  function automatic integer stuck_word(input integer value, input integer decided);
    integer low;
    begin
      low = 8 - decided;
      stuck_word = ((value >> low) << low) | (1 << (low - 1));
    end
  endfunction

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

  task automatic restart(input logic mode);
    begin
      @(negedge clk);
      en = 1'b0;
      async_en = mode;
      repeat (2) @(posedge clk);
      @(negedge clk);
      en = 1'b1;
    end
  endtask

  integer index;
  integer levels[0:15];
  integer go_pulses;
  integer cycles;
  integer frame_cycles;

  always @(posedge go) go_pulses = go_pulses + 1;

  initial begin
    levels[0] = 1;    levels[1] = 254;  levels[2] = 18;   levels[3] = 237;
    levels[4] = 35;   levels[5] = 220;  levels[6] = 52;   levels[7] = 203;
    levels[8] = 68;   levels[9] = 187;  levels[10] = 85;  levels[11] = 170;
    levels[12] = 102; levels[13] = 153; levels[14] = 119; levels[15] = 136;
    go_pulses = 0;

    // RESET
    level = 0;
    repeat (3) @(posedge clk);
    #1;
    if (sample !== 1'b0 || valid !== 1'b0 || latch !== 1'b0 || go !== 1'b0 || wake !== 1'b0) begin
      failures = failures + 1;
      $display("FAIL: outputs not low in reset");
    end

    // STAIRCASE
    @(negedge clk);
    en = 1'b1;
    @(posedge clk);
    #1;
    while (!sample) begin
      if (wake !== 1'b0) begin
        failures = failures + 1;
        $display("FAIL: wake high before sampling");
      end
      @(posedge clk);
      #1;
    end
    if (wake !== 1'b1) begin
      failures = failures + 1;
      $display("FAIL: wake not high in cycle 0");
    end
    for (index = 0; index < 16; index = index + 1) begin
      level = levels[index];
      expect_word(levels[index]);
    end
    level = 0;
    expect_word(0);
    level = 255;
    expect_word(255);

    // WORD RATE AND DECISIONS PER WORD
    go_pulses = 0;
    wake_falls = 0;
    cycles = 0;
    level = 93;
    fork
      expect_word(93);
      forever begin
        @(posedge clk);
        cycles = cycles + 1;
      end
    join_any
    disable fork;
    if (cycles != 10 || go_pulses != 8 || wake_falls != 1) begin
      failures = failures + 1;
      $display("FAIL: %0d clocks, %0d go pulses and %0d wake falls between words", cycles,
               go_pulses, wake_falls);
    end

    // EN FALLING MID-LOOP
    level = 150;
    @(negedge sample);
    repeat (3) @(posedge done);
    #20 en = 1'b0;
    #1;
    if (sample !== 1'b0 || latch !== 1'b0 || go !== 1'b0 || wake !== 1'b0 || valid !== 1'b0 ||
        code !== 8'd0) begin
      failures = failures + 1;
      $display("FAIL: en low did not reset at once");
    end
    repeat (20) begin
      @(posedge clk);
      if (valid || go || latch) begin
        failures = failures + 1;
        $display("FAIL: activity in power-down");
      end
    end

    // EVERY LEVEL
    restart(1'b1);
    for (index = 0; index < 256; index = index + 1) begin
      level = index;
      expect_word(index);
    end

    // DONE NEVER RISES
    // Each setting takes effect in the conversion that starts with the word just checked.
    level = 77;
    stuck_after = 0;
    expect_word(stuck_word(77, 0));
    stuck_after = -1;
    level = 200;
    expect_word(200);
    level = 181;
    stuck_after = 3;
    expect_word(stuck_word(181, 3));
    stuck_after = -1;
    level = 44;
    expect_word(44);

    // DONE STUCK HIGH
    level = 210;
    stuck_high = 1'b1;
    expect_word(stuck_word(210, 0));
    stuck_high = 1'b0;
    level = 61;
    expect_word(61);

    // ASYNC_EN IS HELD WHILE EN IS HIGH
    async_en = 1'b0;
    go_pulses = 0;
    level = 12;
    expect_word(12);
    expect_word(12);
    if (go_pulses != 16) begin
      failures = failures + 1;
      $display("FAIL: %0d go pulses in two words after async_en fell", go_pulses);
    end

    // TEN-CLOCK MODE
    restart(1'b0);
    go_pulses = 0;
    level = 140;
    expect_word(140);
    level = 3;
    expect_word(3);
    if (go_pulses != 0 || wake !== 1'b1) begin
      failures = failures + 1;
      $display("FAIL: ten-clock mode gave %0d go pulses, wake %b", go_pulses, wake);
    end

    // TEST MODE
    @(negedge clk);
    en = 1'b0;
    async_en = 1'b1;
    repeat (2) @(posedge clk);
    @(negedge clk);
    en = 1'b1;
    test = 1'b1;
    go_pulses = 0;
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
      if (decision !== (level >= 128) || frame_cycles != 3) begin
        failures = failures + 1;
        $display("FAIL: test frame at level %0d decided %b in %0d cycles", level, decision,
                 frame_cycles);
      end
    end
    if (go_pulses != 0 || wake !== 1'b1) begin
      failures = failures + 1;
      $display("FAIL: test mode gave %0d go pulses, wake %b", go_pulses, wake);
    end

    // RETURN FROM TEST MODE
    @(negedge clk);
    test = 1'b0;
    level = 201;
    repeat (4) @(posedge clk);
    expect_word(201);

    failures = failures + slow_conversions;
    $display("asynchronous logic bench: %0d words, longest decisions %0.1f ns, %0d failures", words,
             longest, failures);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #5000000;
    $display("FAIL: time-out");
    $display("failures = %0d", failures + 1);
    $finish;
  end

endmodule
