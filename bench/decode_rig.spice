.include ../spice/tsumi_rx.spice

.param vth_mv=18
.param clk_edge=6.1n
.param pulse_a=1.2636e19
.param pulse_f=4e9
.csparam stop_time={10n*(first_slot + bits + 1) + clk_edge + 1n}

* pulse source, emf twice the matched port amplitude
vamp amp 0 {2e-3*amp_mv}
bemf emf 0 v = v(amp) * v(sym) * exp(-pulse_a * (time - 10n*floor(time/10n) - 5n)^2) * cos(2*pi*pulse_f*(time - 10n*floor(time/10n) - 5n))
rsrc emf rfin 50

* clock, rising edge once a slot
vclk clksrc 0 pulse(0 {vdd} {clk_edge - 50p} 100p 100p 4.9n 10n)
rclk clksrc clk 50

* supplies through bond wires
vvdd vddsrc 0 {vdd}
lvdd vddsrc vddwire 1n
rvdd vddwire vdd 0.5
vvddd vdddsrc 0 {vdd}
lvddd vdddsrc vdddwire 1n
rvddd vdddwire vddd 0.5

vvth vth 0 {1e-3*vth_mv}

xdut rfin clk vth dout vdd vddd 0 tsumi_rx
cload dout 0 10f $ receiving gate and wire

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(dout) v(clk) v(sym) v(xdut.xcmp.inp) v(xdut.xcmp.inn) v(vddsrc) v(vdddsrc) i(vvdd) i(vvddd)
tran 5p $&stop_time 0 10p
let power = -v(vddsrc)*i(vvdd) - v(vdddsrc)*i(vvddd)
wrdata decode.dat v(dout) v(clk) v(sym) v(xdut.xcmp.inp) v(xdut.xcmp.inn) power

* trip point of the threshold with no input, by bisection
* the bounds live in the const plot, since every tran makes a new current plot
alter vamp dc = 0
setplot const
let low = -30e-3
let high = 30e-3
repeat 9
  setplot const
  let middle = (low + high)/2
  alter vvth dc = $&middle
  tran 10p 32n 0 50p
  let held = v(dout)[length(v(dout)) - 1]
  set decided = "$&held"
  setplot const
  if $decided > 0.8
    let low = middle
  else
    let high = middle
  end
end
let offset = 500*(low + high)
echo "offset_mv = $&offset"
.endc
