// lna and balun in the pulse's complex envelope about the carrier: two fitted complex poles in parallel,
// stepped with a first-order hold, so the response to a linearly interpolated input is exact
module lna #(
  parameter real DT = 100e-12,
  parameter real P1_RE = -7.4e9, parameter real P1_IM = 1.9e9,
  parameter real R1_RE = 0.0, parameter real R1_IM = 0.0,
  parameter real P2_RE = -7.7e9, parameter real P2_IM = -4.2e9,
  parameter real R2_RE = 0.0, parameter real R2_IM = 0.0,
  parameter real NOISE_SIGMA = 0.0,  // per quadrature and sample, referred to the port
  parameter integer SEED = 1
) (
  input  logic step_in,
  input  real  port,
  input  logic noisy,
  output logic step_out = 1'b0,
  output real  out_re = 0.0,
  output real  out_im = 0.0
);
  real a1_re, a1_im, c0_1_re, c0_1_im, c1_1_re, c1_1_im;
  real a2_re, a2_im, c0_2_re, c0_2_im, c1_2_re, c1_2_im;
  real y1_re = 0.0, y1_im = 0.0, y2_re = 0.0, y2_im = 0.0;
  real x_re = 0.0, x_im = 0.0, last_re = 0.0, last_im = 0.0;
  integer seed = SEED;

  // y' = p y + r x, with x linear over a step:
  // y1 = a y0 + c0 x0 + c1 (x1 - x0), a = exp(p dt), c0 = r (a - 1)/p, c1 = r (a - 1 - p dt)/(p^2 dt)
  task automatic hold_terms(input real p_re, p_im, r_re, r_im,
                            output real a_re, a_im, c0_re, c0_im, c1_re, c1_im);
    real m, d_re, d_im, q_re, q_im, p2_re, p2_im, n_re, n_im;
    m = $exp(p_re * DT);
    a_re = m * $cos(p_im * DT);
    a_im = m * $sin(p_im * DT);
    d_re = p_re * p_re + p_im * p_im;
    q_re = ((a_re - 1.0) * p_re + a_im * p_im) / d_re;
    q_im = (a_im * p_re - (a_re - 1.0) * p_im) / d_re;
    c0_re = r_re * q_re - r_im * q_im;
    c0_im = r_re * q_im + r_im * q_re;
    p2_re = (p_re * p_re - p_im * p_im) * DT;
    p2_im = 2.0 * p_re * p_im * DT;
    n_re = a_re - 1.0 - p_re * DT;
    n_im = a_im - p_im * DT;
    d_re = p2_re * p2_re + p2_im * p2_im;
    q_re = (n_re * p2_re + n_im * p2_im) / d_re;
    q_im = (n_im * p2_re - n_re * p2_im) / d_re;
    c1_re = r_re * q_re - r_im * q_im;
    c1_im = r_re * q_im + r_im * q_re;
  endtask

  // one pole over a step, from the input's last value and its change
  task advance(inout real y_re, inout real y_im, input real a_re, a_im, c0_re, c0_im, c1_re, c1_im);
    real t_re;
    t_re = a_re * y_re - a_im * y_im + c0_re * last_re - c0_im * last_im
         + c1_re * (x_re - last_re) - c1_im * (x_im - last_im);
    y_im = a_re * y_im + a_im * y_re + c0_re * last_im + c0_im * last_re
         + c1_re * (x_im - last_im) + c1_im * (x_re - last_re);
    y_re = t_re;
  endtask

  initial begin
    hold_terms(P1_RE, P1_IM, R1_RE, R1_IM, a1_re, a1_im, c0_1_re, c0_1_im, c1_1_re, c1_1_im);
    hold_terms(P2_RE, P2_IM, R2_RE, R2_IM, a2_re, a2_im, c0_2_re, c0_2_im, c1_2_re, c1_2_im);
  end

  always @(step_in) begin
    x_re = port;
    x_im = 0.0;

    // noise times noise alone moves det by about a microvolt, so the noise is drawn while a pulse is present
    if (noisy && port != 0.0) begin
      x_re = x_re + NOISE_SIGMA * $dist_normal(seed, 0, 1000000) * 1.0e-6;
      x_im = NOISE_SIGMA * $dist_normal(seed, 0, 1000000) * 1.0e-6;
    end

    // idle between pulses once the poles have rung down
    if (x_re == 0.0 && last_re == 0.0 && last_im == 0.0 && out_re * out_re + out_im * out_im < 1e-18) begin
      y1_re = 0.0;
      y1_im = 0.0;
      y2_re = 0.0;
      y2_im = 0.0;
    end else begin
      advance(y1_re, y1_im, a1_re, a1_im, c0_1_re, c0_1_im, c1_1_re, c1_1_im);
      advance(y2_re, y2_im, a2_re, a2_im, c0_2_re, c0_2_im, c1_2_re, c1_2_im);
      last_re = x_re;
      last_im = x_im;
    end
    out_re = y1_re + y2_re;
    out_im = y1_im + y2_im;
    step_out = ~step_out;
  end
endmodule
