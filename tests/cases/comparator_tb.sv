`timescale 1ps/1ps
// the model's comparator on a ramp of 10 mV/ns stepped every 100 ps: with the edge at 6.1 ns, an aperture
// of 250 ps decides on 63.5 mV, interpolated between the steps at 6.3 and 6.4 ns, and no aperture on 61 mV
module comparator_tb;
  logic step = 1'b0, clk = 1'b0;
  real ramp = 0.0;
  logic [3:0] dout;
  integer i;

  comparator #(.APERTURE(0.0)) xnow (.step_in(step), .clk(clk), .in(ramp), .vth(60.5e-3), .noisy(1'b0), .dout(dout[0]));
  comparator #(.APERTURE(0.0)) xnow_low (.step_in(step), .clk(clk), .in(ramp), .vth(61.5e-3), .noisy(1'b0), .dout(dout[1]));
  comparator #(.APERTURE(250e-12)) xlate (.step_in(step), .clk(clk), .in(ramp), .vth(63.3e-3), .noisy(1'b0), .dout(dout[2]));
  comparator #(.APERTURE(250e-12)) xlate_low (.step_in(step), .clk(clk), .in(ramp), .vth(63.7e-3), .noisy(1'b0), .dout(dout[3]));

  initial begin
    for (i = 1; i <= 80; i = i + 1) begin
      ramp = i * 1.0e-3;
      step = ~step;
      #1;
      if (i == 61) clk = 1'b1;
      #99;
    end
    $display("decisions = %b", dout);
    $finish;
  end
endmodule
