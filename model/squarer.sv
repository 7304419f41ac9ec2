// pseudo-energy detector: the mean square of the differential input over a carrier cycle, with its
// fitted conversion and compression, through the rc pole at det, plus the noise at det - ref
module squarer #(
  parameter real DT = 100e-12,
  parameter real GAIN = 1.8,          // det - ref per mean square volt at sqp - sqn
  parameter real COMPRESSION = 0.0,   // per mean square volt
  parameter real TAU = 0.4e-9,
  parameter real TAU_SLOPE = 0.0      // per volt of det - ref
) (
  input  logic step_in,
  input  real  in_re,
  input  real  in_im,
  input  real  noise,
  output logic step_out = 1'b0,
  output real  det = 0.0
);
  real power, drive, last = 0.0, state = 0.0, tau, a;

  always @(step_in) begin
    power = 0.5 * (in_re * in_re + in_im * in_im);
    drive = GAIN * power / (1.0 + COMPRESSION * power);

    // pole with a first-order hold on its drive, idle between pulses once it has decayed below a picovolt
    if (drive == 0.0 && last == 0.0 && state < 1e-12 && state > -1e-12)
      state = 0.0;
    else begin
      tau = TAU * (1.0 + TAU_SLOPE * state);
      a = $exp(-DT / tau);
      state = a * state + (1.0 - a) * last + (drive - last) * (1.0 - tau * (1.0 - a) / DT);
      last = drive;
    end

    det = state + noise;
    step_out = ~step_out;
  end
endmodule
