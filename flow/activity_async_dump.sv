// Dump of the asynchronous testbench's conversions, which sets the switching activity of the power figure.
`timescale 1ns / 1ps
module activity_dump;

  initial begin
    $dumpfile("build/flow/sar_ctrl_async_tb.vcd");
    $dumpvars(0, sar_ctrl_async_tb.dut);
  end

  // The run ends when en first falls, so power-down and test mode stay out of the average.
  initial begin
    @(posedge sar_ctrl_async_tb.en);
    @(negedge sar_ctrl_async_tb.en);
    $display("activity window closed at %0t", $time);
    $finish;
  end

endmodule
