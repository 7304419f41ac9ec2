tsumi clock phase line stepped as the logic steps it, edges and pulse widths of clks
.include ../spice/clkphase.spice

.csparam half={vdd/2}

* 100 MHz clock; the stepper moves the code right after each falling edge of clks, held in reset for
* the first 50 ns
vvddd vddd 0 {vdd}
* a smooth clock, about 100 ps edges, so that no source breakpoint meets the co-simulator's events
bclk clksrc 0 v = {vdd}/2*(1 + tanh(8*sin(2*pi*100meg*(time - 2n))))
rclk clksrc clk 50 $ clock line
vrun run 0 pwl(0 0 50n 0 50.1n {vdd})
xdut clk ph5 ph4 ph3 ph2 ph1 ph0 clks vddd 0 clkphase
xloadn clksb clks 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as the comparator's clock buffer
xloadp clksb clks vddd vddd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
cload clks 0 5f $ wire and logic input

aadc [clks run] [dclks drun] tobits
.model tobits adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=50p fall_delay=50p)
astep [dclks drun] [dph5 dph4 dph3 dph2 dph1 dph0] stepper
.model stepper d_cosim(simulation="ivlng" sim_args=["$ROOT/build/cosim/clkphase_stepper"] delay=10p)
adac [dph5 dph4 dph3 dph2 dph1 dph0] [ph5 ph4 ph3 ph2 ph1 ph0] tolevels
.model tolevels dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=200p t_fall=200p)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save clks ph5 ph4 ph3 ph2 ph1 ph0
tran 5p 1.05u 0 10p
wrdata clkphase_steps.dat clks ph5 ph4 ph3 ph2 ph1 ph0
.endc
.end
