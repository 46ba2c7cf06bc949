// The logic and the threshold tester in one co-simulation, since ngspice runs one Icarus engine.
// The output vector is kept within 32 bits, which is as wide as d_cosim passes to Icarus.
`timescale 1ns / 1ps
module testmode_cosim (
    input  logic [3:0]  pins_in,    // clk en dp dn
    output logic [28:0] pins_out    // sample top_rst latch code[7:0] valid decision level[15:0]
);

  logic        sample, top_rst, latch, valid, decision, test, scan_in;
  logic [7:0]  code, data;
  logic [15:0] level;
  logic [17:0] tester_out;

  sar_ctrl control (
      .clk     (pins_in[3]),
      .en      (pins_in[2]),
      .test    (test),
      .scan_in (scan_in),
      .dp      (pins_in[1]),
      .dn      (pins_in[0]),
      .sample  (sample),
      .top_rst (top_rst),
      .latch   (latch),
      .code    (code),
      .data    (data),
      .valid   (valid),
      .decision(decision)
  );

  threshold_tester tester (
      .pins_in ({pins_in[3], valid, decision, data, 1'b0}),
      .pins_out(tester_out)
  );

  assign test     = tester_out[17];
  assign scan_in  = tester_out[16];
  assign level    = tester_out[15:0];
  assign pins_out = {sample, top_rst, latch, code, valid, decision, level};

endmodule
