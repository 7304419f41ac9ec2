// the comparator's input coupling, a single high-pass s tau/(1 + s tau)
module coupling #(
  parameter real DT = 100e-12,
  parameter real TAU = 50e-9
) (
  input  logic step_in,
  input  real  in,
  output logic step_out = 1'b0,
  output real  out = 0.0
);
  localparam real KT = 2.0 * TAU / DT;
  real last = 0.0;

  always @(step_in) begin
    out = (KT * (in - last) - (1.0 - KT) * out) / (1.0 + KT);
    last = in;
    step_out = ~step_out;
  end
endmodule
