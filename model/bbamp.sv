// baseband: its compression referred to the input, then its gain, a fitted pole pair and one real pole,
// each by the bilinear transform; the input noise is added at det - ref
module bbamp #(
  parameter real DT = 100e-12,
  parameter real GAIN = 18.0,
  parameter real LIMIT = 0.1,   // input at which tanh compression sets in, volts
  parameter real F0 = 330e6,
  parameter real Q = 0.7,
  parameter real F3 = 5e9
) (
  input  logic step_in,
  input  real  det,
  input  real  noise,
  output logic step_out = 1'b0,
  output real  out = 0.0
);
  localparam real PI = 3.141592653589793;
  localparam real K = 2.0 / DT;
  real a, b, norm, kp;
  real x, x1 = 0.0, x2 = 0.0, y, y1 = 0.0, y2 = 0.0, z, z1 = 0.0;

  initial begin
    a = K / (2.0 * PI * F0 * Q);
    b = (K / (2.0 * PI * F0)) ** 2;
    norm = 1.0 + a + b;
    kp = K / (2.0 * PI * F3);
  end

  always @(step_in) begin
    x = det + noise;
    x = LIMIT * $tanh(x / LIMIT);

    // 1/(1 + s/(w0 q) + (s/w0)^2), then 1/(1 + s/w3)
    y = (GAIN * (x + 2.0 * x1 + x2) - (2.0 - 2.0 * b) * y1 - (1.0 - a + b) * y2) / norm;
    z = (y + y1 - (1.0 - kp) * z1) / (1.0 + kp);
    x2 = x1;
    x1 = x;
    y2 = y1;
    y1 = y;
    z1 = z;
    out = z;
    step_out = ~step_out;
  end
endmodule
