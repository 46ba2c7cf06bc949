// Vector wrapper of sar_ctrl for ngspice's d_cosim, which maps one input and one output vector.
`timescale 1ns / 1ps
module sar_ctrl_cosim (
    input  logic [5:0]  pins_in,   // clk en test scan_in dp dn
    output logic [20:0] pins_out   // sample top_rst latch code[7:0] data[7:0] valid decision
);

  logic       sample, top_rst, latch, valid, decision;
  logic [7:0] code, data;

  sar_ctrl control (
      .clk     (pins_in[5]),
      .en      (pins_in[4]),
      .test    (pins_in[3]),
      .scan_in (pins_in[2]),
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

  // d_cosim lists the most significant bit first
  assign pins_out = {sample, top_rst, latch, code, data, valid, decision};

endmodule
