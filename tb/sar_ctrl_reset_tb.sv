// Reset test of sar_ctrl: every output must be known from the first clock edge with en low.
`timescale 1ns / 1ps
module sar_ctrl_reset_tb;

  logic       clk = 1'b0;
  logic       en;
  logic       test;
  logic       scan_in;
  logic       dp, dn;
  logic       sample, top_rst, latch, valid, decision;
  logic [7:0] code, data;
  integer     unknown = 0;
  integer     cycle;

  sar_ctrl dut (.*);

  always #500 clk = ~clk;

  // the comparator's outputs come from a latch that powers up unknown
  initial begin
    dp = 1'bx;
    dn = 1'bx;
    en = 1'b0;
    test = 1'b0;
    scan_in = 1'b0;
    #700;
    dp = 1'b0;
    dn = 1'b1;
  end

  task automatic check(input string phase);
    logic [20:0] outputs;
    begin
      outputs = {sample, top_rst, latch, code, data, valid, decision};
      if ($isunknown(outputs)) begin
        unknown = unknown + 1;
        $display("unknown output in %s at %0t: %b", phase, $time, outputs);
      end
    end
  endtask

  initial begin
    @(posedge clk);
    #1 check("reset");
    @(posedge clk);
    #1 check("reset");
    en = 1'b1;
    for (cycle = 0; cycle < 40; cycle = cycle + 1) begin
      @(posedge clk);
      #1 check("conversion");
      @(negedge clk);
      #1 check("conversion");
    end
    // en falling mid-conversion, then test mode straight out of reset
    en = 1'b0;
    #1 check("power-down");
    @(negedge clk);
    en = 1'b1;
    test = 1'b1;
    for (cycle = 0; cycle < 2; cycle = cycle + 1) @(posedge clk);
    #1 check("test entry");
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
