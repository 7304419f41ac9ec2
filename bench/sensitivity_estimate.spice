tsumi sensitivity estimate, single pulses and noise at the comparator input
.include ../spice/tsumi_rx.spice

.param vth_mv=18
.param clk_edge=6.1n
.param pulse_a=1.2636e19
.param pulse_f=4e9
* one edge past the last pulse reads its decision
.csparam stop_time={140n + clk_edge + 0.5n}

* signed port amplitude of each slot: a zero in slot 2, then 1, 2, 3, 4, 6 and 8 mv, each after an empty slot
vsym sym 0 pwl
+ 0 0 29.99n 0
+ 30.01n 1m 39.99n 1m 40.01n 0 49.99n 0
+ 50.01n -2m 59.99n -2m 60.01n 0 69.99n 0
+ 70.01n 3m 79.99n 3m 80.01n 0 89.99n 0
+ 90.01n -4m 99.99n -4m 100.01n 0 109.99n 0
+ 110.01n 6m 119.99n 6m 120.01n 0 129.99n 0
+ 130.01n -8m 139.99n -8m 140.01n 0

* pulse source, emf twice the matched port amplitude
vscale scale 0 2
bemf emf 0 v = v(scale) * v(sym) * exp(-pulse_a * (time - 10n*floor(time/10n) - 5n)^2) * cos(2*pi*pulse_f*(time - 10n*floor(time/10n) - 5n))
vnoise emf emfac dc 0 ac 1
rsrc emfac rfin 50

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

* noise at the comparator input, zero input and the clock low as before a rising edge
noise v(xdut.xcmp.inp,xdut.xcmp.inn) vnoise dec 20 1e6 20e9
let noise_mv = 1e3*noise2.onoise_total
echo "noise_mv = $&noise_mv" > sensitivity.txt

* single pulses, with the gm of the comparator's input pair for its own noise
save v(clk) v(sym) v(vth) v(dout) v(xdut.xcmp.inp) v(xdut.xcmp.inn) v(xdut.xcmp.outp) v(xdut.xcmp.outn)
+ @m.xdut.xcmp.xmip.msky130_fd_pr__pfet_01v8[gm] @m.xdut.xcmp.xmin.msky130_fd_pr__pfet_01v8[gm]
tran 5p $&stop_time 0 10p
let gmp = @m.xdut.xcmp.xmip.msky130_fd_pr__pfet_01v8[gm]
let gmn = @m.xdut.xcmp.xmin.msky130_fd_pr__pfet_01v8[gm]
wrdata sensitivity.dat v(clk) v(sym) v(vth) v(dout) v(xdut.xcmp.inp) v(xdut.xcmp.inn) v(xdut.xcmp.outp) v(xdut.xcmp.outn) gmp gmn

* trip point of the threshold with no input, by bisection
* the bounds live in the const plot, since every tran makes a new current plot
alter vscale dc = 0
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
echo "offset_mv = $&offset" >> sensitivity.txt
.endc
.end
