* the receiver with rx_sync from its rtl beside it: the host clock at any phase against the pulses,
* the code found on the preamble; included by the sync decks that bench/make_decks.sh writes
.include ../spice/tsumi_rx.spice

.param vth_mv=18
.param offset_ns=3.2
.param ppm=0
.param reset_slots=2
.param pulse_a=1.2636e19
.param pulse_f=4e9
.csparam stop_time={10n*(first_slot + bits + 6)}
.csparam first_pulse={10n*first_slot}

* pulses centred 5 ns into slots that run ppm slower than the clock
vamp amp 0 {2e-3*amp_mv}
bemf emf 0 v = v(amp) * v(sym) * exp(-pulse_a * (time - {10n*(1 + 1e-6*ppm)}*floor(time/{10n*(1 + 1e-6*ppm)}) - 5n)^2)
+ * cos(2*pi*pulse_f*(time - {10n*(1 + 1e-6*ppm)}*floor(time/{10n*(1 + 1e-6*ppm)}) - 5n))
rsrc emf rfin 50 $ antenna

* host clock, its rising edge offset_ns before each pulse
* a smooth clock, about 100 ps edges, so that no source breakpoint meets the co-simulator's events
bclk clksrc 0 v = {vdd}/2*(1 + tanh(8*sin(2*pi*100meg*(time - {(5 - offset_ns + 10*floor(offset_ns/5))*1n}))))
rclk clksrc clk 50 $ clock line
vrstn rstn 0 pwl(0 0 {10n*reset_slots} 0 {10n*reset_slots + 100p} {vdd})

* supplies through bond wires
vvdd vddsrc 0 {vdd}
lvdd vddsrc vddwire 1n
rvdd vddwire vdd 0.5
vvddd vdddsrc 0 {vdd}
lvddd vdddsrc vdddwire 1n
rvddd vdddwire vddd 0.5

vvth vth 0 {1e-3*vth_mv}

xdut rfin clk ph5 ph4 ph3 ph2 ph1 ph0 vth dout clks vdd vddd 0 tsumi_rx
cload dout 0 5f $ logic input and wire
cclks clks 0 5f $ logic input and wire

* rx_sync in icarus; the wrapper holds its outputs 1.4 ns after each clock edge, as the cells at the slow corner would
aadc [clk rstn clks dout] [dclk drstn dclks ddout] tobits
.model tobits adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=50p fall_delay=50p)
async [dclk drstn dclks ddout] [dph5 dph4 dph3 dph2 dph1 dph0 dlock drxd] logic
.model logic d_cosim(simulation="ivlng" sim_args=["$ROOT/build/cosim/rx_sync_cosim"] delay=10p)
adac [dph5 dph4 dph3 dph2 dph1 dph0 dlock drxd] [ph5 ph4 ph3 ph2 ph1 ph0 lock rxd] tolevels
.model tolevels dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=200p t_fall=200p)

* a shunt of 1 gohm at every node; without it, ngspice stepped back across a co-simulator event late in some runs
* until the time step collapsed
.options rshunt=1e9

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save clk clks dout sym lock rxd ph5 ph4 ph3 ph2 ph1 ph0 xdut.xcmp.inp xdut.xcmp.inn vddsrc vdddsrc i(vvdd) i(vvddd)
tran 5p $&stop_time 0 10p
let power = -v(vddsrc)*i(vvdd) - v(vdddsrc)*i(vvddd)
wrdata sync.dat clk clks dout sym lock rxd ph5 ph4 ph3 ph2 ph1 ph0 v(xdut.xcmp.inp)-v(xdut.xcmp.inn) power
.endc
