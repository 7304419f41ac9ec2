// clocked comparator: decides whether the coupled signal, with its own noise, clears vth less the trip point
// that the transistors show with no input. The pair integrates after its edge, so the level decided on is the
// input an aperture delay after the edge, interpolated between the coupling's steps
module comparator #(
  parameter real DT = 100e-12,
  parameter real TRIP = 0.0,          // volts of vth at which an idle comparator flips
  parameter real APERTURE = 0.0,      // seconds after the edge, fitted to a threshold search with a pulse present
  parameter real NOISE_SIGMA = 0.0,   // input-referred, per decision, an estimate
  parameter integer SEED = 3
) (
  input  logic step_in,
  input  logic clk,
  input  real  in,
  input  real  vth,
  input  logic noisy,
  output logic dout = 1'b0
);
  real level, now = 0.0, last = 0.0, last_time = 0.0, due = 0.0;
  logic pending = 1'b0;
  integer seed = SEED;

  task automatic decide(input real value);
    level = value;
    if (noisy)
      level = level + NOISE_SIGMA * $dist_normal(seed, 0, 1000000) * 1.0e-6;
    dout <= level > vth - TRIP;
    pending = 1'b0;
  endtask

  always @(step_in) begin
    now = now + DT;
    if (pending && now >= due)
      decide(last + (in - last) * (due - last_time) / (now - last_time));
    last = in;
    last_time = now;
  end

  always @(posedge clk) begin
    due = last_time + APERTURE;
    if (APERTURE <= 0.0)
      decide(last);
    else
      pending = 1'b1;
  end
endmodule
