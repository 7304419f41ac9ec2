// gaussian noise shaped to a fitted .noise spectrum: white samples of level g through four
// pole-zero sections, s(f) = g^2 prod (1 + (f/z)^2)/(1 + (f/p)^2), each by the bilinear transform.
// a new sample every second step, held over the next: a gaussian draw costs icarus more than the rest
// of a step, and the baseband passes nothing near the 2.5 ghz that this leaves
module shaped_noise #(
  parameter real DT = 100e-12,
  parameter real LEVEL = 0.0,   // g, in V/sqrt(Hz)
  parameter real P1 = 1e6, parameter real Z1 = 1e15,
  parameter real P2 = 1e7, parameter real Z2 = 1e15,
  parameter real P3 = 1e8, parameter real Z3 = 1e15,
  parameter real P4 = 1e9, parameter real Z4 = 1e15,
  parameter integer SEED = 1
) (
  input  logic step_in,
  input  logic noisy,
  output logic step_out = 1'b0,
  output real  out = 0.0
);
  localparam real PI = 3.141592653589793;
  localparam real PERIOD = 2.0 * DT;
  localparam real K = 2.0 / PERIOD;
  real white, v1, v2, v3, v4, sigma;
  real white_last = 0.0, v1_last = 0.0, v2_last = 0.0, v3_last = 0.0, v4_last = 0.0;
  real b1 [1:4], c1 [1:4], d1 [1:4];
  integer seed = SEED;
  logic hold = 1'b0;

  // (1 + s/z)/(1 + s/p) by the bilinear transform: y = b x + c x_last - d y_last
  task set_section(input integer k, input real p, input real z);
    real kp, kz;
    kp = K / (2.0 * PI * p);
    kz = K / (2.0 * PI * z);
    b1[k] = (1.0 + kz) / (1.0 + kp);
    c1[k] = (1.0 - kz) / (1.0 + kp);
    d1[k] = (1.0 - kp) / (1.0 + kp);
  endtask

  initial begin
    set_section(1, P1, Z1);
    set_section(2, P2, Z2);
    set_section(3, P3, Z3);
    set_section(4, P4, Z4);
    // one-sided level g over the band up to 1/(2 dt)
    sigma = 1.0e-6 * LEVEL * $sqrt(0.5 / PERIOD);
  end

  always @(step_in) begin
    if (!hold) begin
      white = noisy ? sigma * $dist_normal(seed, 0, 1000000) : 0.0;
      v1 = b1[1] * white + c1[1] * white_last - d1[1] * v1_last;
      v2 = b1[2] * v1 + c1[2] * v1_last - d1[2] * v2_last;
      v3 = b1[3] * v2 + c1[3] * v2_last - d1[3] * v3_last;
      v4 = b1[4] * v3 + c1[4] * v3_last - d1[4] * v4_last;
      white_last = white;
      v1_last = v1;
      v2_last = v2;
      v3_last = v3;
      v4_last = v4;
      out = v4;
    end
    hold = ~hold;
    step_out = ~step_out;
  end
endmodule
