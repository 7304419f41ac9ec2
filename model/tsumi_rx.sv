// tsumi_rx in the pulse's envelope: rfin is the port's envelope in volts, the blocks step together on
// each toggle of step, each once its input has; the fitted values come from tsumi_params.svh
module tsumi_rx #(
  parameter real DT = 100e-12
) (
  input  logic step,
  input  real  rfin,
  input  logic clk,
  input  real  vth,
  input  logic noisy,
  output logic dout,
  output real  inp_inn
);
  `include "tsumi_params.svh"

  logic lna_done, det_noise_done, bb_noise_done, squarer_done, bbamp_done, coupling_done;
  real sq_re, sq_im, det_noise, bb_noise, det, bb;

  lna #(.DT(DT), .P1_RE(LNA_P1_RE), .P1_IM(LNA_P1_IM), .R1_RE(LNA_R1_RE), .R1_IM(LNA_R1_IM),
        .P2_RE(LNA_P2_RE), .P2_IM(LNA_P2_IM), .R2_RE(LNA_R2_RE), .R2_IM(LNA_R2_IM),
        .NOISE_SIGMA(LNA_NOISE_SIGMA), .SEED(11))
    xlna (.step_in(step), .port(rfin), .noisy(noisy), .step_out(lna_done), .out_re(sq_re), .out_im(sq_im));

  shaped_noise #(.DT(DT), .LEVEL(DET_NOISE_LEVEL), .P1(DET_NOISE_P1), .Z1(DET_NOISE_Z1), .P2(DET_NOISE_P2),
                 .Z2(DET_NOISE_Z2), .P3(DET_NOISE_P3), .Z3(DET_NOISE_Z3), .P4(DET_NOISE_P4), .Z4(DET_NOISE_Z4),
                 .SEED(13))
    xdet_noise (.step_in(lna_done), .noisy(noisy), .step_out(det_noise_done), .out(det_noise));

  squarer #(.DT(DT), .GAIN(SQ_GAIN), .COMPRESSION(SQ_COMPRESSION), .TAU(SQ_TAU), .TAU_SLOPE(SQ_TAU_SLOPE))
    xsq (.step_in(det_noise_done), .in_re(sq_re), .in_im(sq_im), .noise(det_noise), .step_out(squarer_done),
         .det(det));

  shaped_noise #(.DT(DT), .LEVEL(BB_NOISE_LEVEL), .P1(BB_NOISE_P1), .Z1(BB_NOISE_Z1), .P2(BB_NOISE_P2),
                 .Z2(BB_NOISE_Z2), .P3(BB_NOISE_P3), .Z3(BB_NOISE_Z3), .P4(BB_NOISE_P4), .Z4(BB_NOISE_Z4),
                 .SEED(17))
    xbb_noise (.step_in(squarer_done), .noisy(noisy), .step_out(bb_noise_done), .out(bb_noise));

  bbamp #(.DT(DT), .GAIN(BB_GAIN), .LIMIT(BB_LIMIT), .F0(BB_F0), .Q(BB_Q), .F3(BB_F3))
    xbb (.step_in(bb_noise_done), .det(det), .noise(bb_noise), .step_out(bbamp_done), .out(bb));

  coupling #(.DT(DT), .TAU(COUPLING_TAU))
    xcoupling (.step_in(bbamp_done), .in(bb), .step_out(coupling_done), .out(inp_inn));

  comparator #(.DT(DT), .TRIP(CMP_TRIP), .APERTURE(CMP_APERTURE), .NOISE_SIGMA(CMP_NOISE_SIGMA), .SEED(19))
    xcmp (.step_in(coupling_done), .clk(clk), .in(inp_inn), .vth(vth), .noisy(noisy), .dout(dout));
endmodule
