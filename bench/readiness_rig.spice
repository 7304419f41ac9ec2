* the receiver from power-up: both supplies ramp from zero over 1 us through the bond wires of decode, the clock
* runs from the start as the host's would, vth is held; included by readiness.spice and readiness_decode_rig.spice
.include ../spice/tsumi_rx.spice

.param vth_mv=18
.param clk_edge=6.1n
* the clock phase line's delay at code 0 at tt, so that CLKS rises clk_edge into the slot there; PH is held at 0
.param clkphase_delay=1.1n
.param pulse_a=1.2636e19
.param pulse_f=4e9
.param ramp=1u

* pulse source, emf twice the matched port amplitude
vamp amp 0 {2e-3*amp_mv}
bemf emf 0 v = v(amp) * v(sym) * exp(-pulse_a * (time - 10n*floor(time/10n) - 5n)^2) * cos(2*pi*pulse_f*(time - 10n*floor(time/10n) - 5n))
rsrc emf rfin 50 $ antenna

* clock, rising edge once a slot
vclk clksrc 0 pulse(0 {vdd} {clk_edge - clkphase_delay - 50p} 100p 100p 4.9n 10n)
rclk clksrc clk 50 $ clock line

* supplies ramped through bond wires
vvdd vddsrc 0 pwl(0 0 {ramp} {vdd})
lvdd vddsrc vddwire 1n
rvdd vddwire vdd 0.5
vvddd vdddsrc 0 pwl(0 0 {ramp} {vdd})
lvddd vdddsrc vdddwire 1n
rvddd vdddwire vddd 0.5

vvth vth 0 {1e-3*vth_mv}

xdut rfin clk 0 0 0 0 0 0 vth dout clks vdd vddd 0 tsumi_rx
cclks clks 0 5f $ logic input and wire
cload dout 0 10f $ receiving gate and wire
