// clocked comparator: decides at the rising clk edge whether the coupled signal, with its own noise,
// clears vth less the trip point that the transistors show with no input
module comparator #(
  parameter real TRIP = 0.0,          // volts of vth at which an idle comparator flips
  parameter real NOISE_SIGMA = 0.0,   // input-referred, per decision, an estimate
  parameter integer SEED = 3
) (
  input  logic clk,
  input  real  in,
  input  real  vth,
  input  logic noisy,
  output logic dout = 1'b0
);
  real level;
  integer seed = SEED;

  always @(posedge clk) begin
    level = in;
    if (noisy)
      level = level + NOISE_SIGMA * $dist_normal(seed, 0, 1000000) * 1.0e-6;
    dout <= level > vth - TRIP;
  end
endmodule
