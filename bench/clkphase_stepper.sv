`timescale 1ns/1ps
// the code moves as rx_sync moves it, right after each falling edge of clks: up by two to the top, then down
// by four, over the even codes and then the odd ones. the output delay is the logic's clock to output at the slow corner, from its flow
module clkphase_stepper (
  input  logic [1:0] in,
  output logic [5:0] out
);
  localparam real CLOCK_TO_OUTPUT = 1.4;

  logic [5:0] code = '0;
  logic rising = 1'b1;
  logic odd = 1'b0;

  always @(negedge in[1])
    if (in[0]) begin
      if (rising) begin
        if (code >= 6'd62) begin
          rising <= 1'b0;
          code <= code - 6'd4;
        end else
          code <= code + 6'd2;
      end else begin
        if (code < 6'd4) begin
          rising <= 1'b1;
          odd <= !odd;
          code <= odd ? 6'd0 : 6'd1;
        end else
          code <= code - 6'd4;
      end
    end

  assign #(CLOCK_TO_OUTPUT) out = code;
endmodule
