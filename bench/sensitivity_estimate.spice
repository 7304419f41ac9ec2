tsumi sensitivity estimate, decision levels of single pulses and noise at the comparator input
.include ../spice/tsumi_rx.spice

.param vth_mv=18
.param clk_edge=6.1n
* the clock phase line's delay at code 0 at tt, so that CLKS rises clk_edge into the slot there; PH is held at 0
.param clkphase_delay=1.1n
.param pulse_a=1.2636e19
.param pulse_f=4e9
* one edge past the last pulse reads its decision
.csparam stop_time={140n + clk_edge + 2n}
.csparam half={vdd/2}
.csparam vth_level={1e-3*vth_mv}

* signed port amplitude of each slot: a zero in slot 2, then 1, 2, 3, 4, 6 and 8 mv, each after an empty slot
vsym sym 0 pwl
+ 0 0 29.99n 0
+ 30.01n 1m 39.99n 1m 40.01n 0 49.99n 0
+ 50.01n -2m 59.99n -2m 60.01n 0 69.99n 0
+ 70.01n 3m 79.99n 3m 80.01n 0 89.99n 0
+ 90.01n -4m 99.99n -4m 100.01n 0 109.99n 0
+ 110.01n 6m 119.99n 6m 120.01n 0 129.99n 0
+ 130.01n -8m 139.99n -8m 140.01n 0

* one pulse of the size in vsingle in slot 1, for the threshold searches, each decided at the second edge
vsingle single 0 dc 0
vwindow window 0 pwl 0 0 9.99n 0 10.01n 1 19.99n 1 20.01n 0

* pulse source, emf twice the matched port amplitude
vscale scale 0 2
bemf emf 0 v = v(scale) * (v(sym) + v(single) * v(window)) * exp(-pulse_a * (time - 10n*floor(time/10n) - 5n)^2) * cos(2*pi*pulse_f*(time - 10n*floor(time/10n) - 5n))
vnoise emf emfac dc 0 ac 1
rsrc emfac rfin 50

* clock, rising edge once a slot
vclk clksrc 0 pulse(0 {vdd} {clk_edge - clkphase_delay - 50p} 100p 100p 4.9n 10n)
rclk clksrc clk 50

* supplies through bond wires
vvdd vddsrc 0 {vdd}
lvdd vddsrc vddwire 1n
rvdd vddwire vdd 0.5
vvddd vdddsrc 0 {vdd}
lvddd vdddsrc vdddwire 1n
rvddd vdddwire vddd 0.5

vvth vth 0 {1e-3*vth_mv}

xdut rfin clk 0 0 0 0 0 0 vth dout clks vdd vddd 0 tsumi_rx
cclks clks 0 5f $ logic input and wire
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
save v(clks) v(sym) v(vth) v(dout) v(xdut.xcmp.inp) v(xdut.xcmp.inn) v(xdut.xcmp.outp) v(xdut.xcmp.outn)
+ @m.xdut.xcmp.xmip.msky130_fd_pr__pfet_01v8[gm] @m.xdut.xcmp.xmin.msky130_fd_pr__pfet_01v8[gm]
tran 5p $&stop_time 0 10p
let gmp = @m.xdut.xcmp.xmip.msky130_fd_pr__pfet_01v8[gm]
let gmn = @m.xdut.xcmp.xmin.msky130_fd_pr__pfet_01v8[gm]
wrdata sensitivity.dat v(clks) v(sym) v(vth) v(dout) v(xdut.xcmp.inp) v(xdut.xcmp.inn) v(xdut.xcmp.outp) v(xdut.xcmp.outn) gmp gmn

* edge levels of the long run, which centre the searches below
let swing = v(xdut.xcmp.inp) - v(xdut.xcmp.inn)
meas tran at_zero when v(clks)=$&half rise=3
meas tran edge_zero find swing at=$&at_zero
meas tran at_3 when v(clks)=$&half rise=4
meas tran edge_3 find swing at=$&at_3
meas tran at_5 when v(clks)=$&half rise=6
meas tran edge_5 find swing at=$&at_5
meas tran at_7 when v(clks)=$&half rise=8
meas tran edge_7 find swing at=$&at_7
meas tran at_9 when v(clks)=$&half rise=10
meas tran edge_9 find swing at=$&at_9
meas tran at_11 when v(clks)=$&half rise=12
meas tran edge_11 find swing at=$&at_11
let level = edge_3 - edge_zero
set level0 = "$&level"
let level = edge_5 - edge_zero
set level1 = "$&level"
let level = edge_7 - edge_zero
set level2 = "$&level"
let level = edge_9 - edge_zero
set level3 = "$&level"
let level = edge_11 - edge_zero
set level4 = "$&level"
setplot const
let amplitudes = vector(5)
let amplitudes[0] = 1e-3
let amplitudes[1] = -2e-3
let amplitudes[2] = 3e-3
let amplitudes[3] = -4e-3
let amplitudes[4] = 6e-3
let edges = vector(5)
let edges[0] = $level0
let edges[1] = $level1
let edges[2] = $level2
let edges[3] = $level3
let edges[4] = $level4

* trip point of the threshold with no input, by bisection; dout high means vth was below it
* the bounds live in the const plot, since every tran makes a new current plot
let low = -30e-3
let high = 30e-3
repeat 9
  setplot const
  let middle = (low + high)/2
  alter vvth dc = $&middle
  tran 10p 22n 0 10p
  let held = v(dout)[length(v(dout)) - 1]
  set decided = "$&held"
  setplot const
  if $decided > 0.8
    let low = middle
  else
    let high = middle
  end
end
let trip = (low + high)/2
let offset = 1e3*trip
echo "offset_mv = $&offset" >> sensitivity.txt

* the threshold at which the comparator decides a one with a pulse present in slot 1, by bisection
* from half to one and a half times the level read at the clock edge, so a garbled search ends on a bound.
* the estimate interpolates only between the two amplitudes on either side of the swing at which the error
* rate crosses 1e-3, about the trip level plus 2.9 sigma of noise, so the searches walk out from 4 mv and
* stop once the amplitudes searched reach 20% beyond that swing both ways
setplot const
let crossing = vth_level - trip + 2.9*noise2.onoise_total
let index = 3
let lowest = 3
let highest = 3
let walking = 1
while walking gt 0
  setplot const
  let amplitude = amplitudes[index]
  alter vsingle dc = $&amplitude
  let low = trip + 0.5*edges[index] - 2e-3
  let high = trip + 1.5*edges[index] + 2e-3
  let first = low
  let last = high
  repeat 8
    setplot const
    let middle = (low + high)/2
    alter vvth dc = $&middle
    tran 10p 22n 0 10p
    let held = v(dout)[length(v(dout)) - 1]
    set decided = "$&held"
    setplot const
    if $decided > 0.8
      let low = middle
    else
      let high = middle
    end
  end
  let size_mv = 1e3*abs(amplitude)
  let first_mv = 1e3*first
  let last_mv = 1e3*last
  let decided_mv = 500*(low + high)
  let edge_mv = 1e3*edges[index]
  echo "search = $&size_mv $&first_mv $&last_mv $&decided_mv $&edge_mv" >> sensitivity.txt

  * next amplitude
  let swing = (low + high)/2 - trip
  if index eq lowest
    let swing_low = swing
  end
  if index eq highest
    let swing_high = swing
  end
  if (swing_high lt 1.2*crossing) and (highest lt 4)
    let highest = highest + 1
    let index = highest
  else
    if (swing_low ge crossing/1.2) and (lowest gt 0)
      let lowest = lowest - 1
      let index = lowest
    else
      let walking = 0
    end
  end
end
.endc
.end
