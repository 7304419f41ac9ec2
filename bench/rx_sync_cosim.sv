`timescale 1ns/1ps
module rx_sync_cosim (
  input  logic [3:0] in,
  output logic [7:0] out
);
  localparam real CLOCK_TO_OUTPUT = 1.4;

  logic [7:0] outputs;

  rx_sync dut (
    .CLK(in[3]),
    .RSTN(in[2]),
    .CLKS(in[1]),
    .DOUT(in[0]),
    .PH(outputs[7:2]),
    .LOCK(outputs[1]),
    .RXD(outputs[0])
  );

  assign #(CLOCK_TO_OUTPUT) out = outputs;
endmodule
