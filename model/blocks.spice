tsumi model block runs
.include {header}
.include {netlist}
.include {wrappers}

* sub-millivolt peaks at det sit on nodes near 0.6 v
.options reltol=1e-5

.param pulse_a=1.2636e19
.param vth_mv=18
* the clock phase line at code 0 delays CLK to CLKS by about this at tt; CLK leads by it, so that CLKS
* rises at 6.1 ns as the chain's timing below expects
.param clkphase_delay=1.1n

* single pulses of 2, 4, 6 and 10 mv at the port, centred at 35, 65, 95 and 125 ns
vsym sym 0 pwl 0 0 19.99n 0 20.01n 2m 49.99n 2m 50.01n -4m 79.99n -4m 80.01n 6m 109.99n 6m 110.01n -10m
vscale scale 0 2
* and one pulse of the size in vsingle in slot 1, centred at 15 ns, for the comparator's aperture
vsingle single 0 dc 0
vwindow window 0 pwl 0 0 9.99n 0 10.01n 1 19.99n 1 20.01n 0
bemf emf 0 v = v(scale) * v(sym) * exp(-pulse_a * (time - 30n*floor((time + 10n)/30n) - 5n)^2)
+ * cos(2*pi*4e9*(time - 30n*floor((time + 10n)/30n) - 5n))
+ + 2 * v(single) * v(window) * exp(-pulse_a * (time - 15n)^2) * cos(2*pi*4e9*(time - 15n))
vnoise emf emfac dc 0 ac 1
rsrc emfac rfin 50 $ antenna

* the clock runs only once vclkon is raised
vclk clkpulse 0 pulse(0 {{vdd}} {{6.05n - clkphase_delay}} 100p 100p 4.9n 10n)
vclkon clkon 0 dc 0
bclk clksrc 0 v = v(clkon) * v(clkpulse)
rclk clksrc clk 50 $ clock line

* supplies through bond wires, as in decode
vvdd vddsrc 0 {{vdd}}
lvdd vddsrc vddwire 1n
rvdd vddwire vdd 0.5
vvddd vdddsrc 0 {{vdd}}
lvddd vdddsrc vdddwire 1n
rvddd vdddwire vddd 0.5

vvth vth 0 {{1e-3*vth_mv}}
xdut rfin clk 0 0 0 0 0 0 vth dout clks vdd vddd 0 tsumi_rx
cload dout 0 10f $ receiving gate and wire

* the baseband and comparator alone, driven differentially by vd about the detector level; the level
* and the tail current are set from the receiver's operating point below
vdet2 det2a 0 dc 0.6
vref2 ref2a 0 dc 0.6
vd vd 0 dc 0 ac 1
edet det2 det2a vd 0 0.5
eref ref2 ref2a vd 0 -0.5
ibb2 ibbb2 0 20u
xbb2 det2 ref2 bbp2 bbn2 ibbb2 vdd 0 bbamp
xcmp2 bbp2 bbn2 vth 0 dout2 vddd 0 comparator
cload2 dout2 0 10f $ receiving gate and wire

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* the baseband alone at the receiver's detector level and with its tail current, which is ptat
op
let level = v(xdut.det)
let tail = abs(@m.xdut.xbb.xp0.msky130_fd_pr__pfet_01v8[id])
alter vdet2 dc = $&level
alter vref2 dc = $&level
alter ibb2 dc = $&tail

* the baseband's operating point for its compression in baseband.spice, which sweeps it alone because a sweep
* here solves the whole receiver again at every step
let supply = v(vdd)
let digital = v(vddd)
let threshold = v(vth)
echo "level = $&level" > baseband.txt
echo "tail = $&tail" >> baseband.txt
echo "supply = $&supply" >> baseband.txt
echo "digital = $&digital" >> baseband.txt
echo "threshold = $&threshold" >> baseband.txt

ac lin 241 1g 7g
let lna_re = real(v(xdut.sqp) - v(xdut.sqn))
let lna_im = imag(v(xdut.sqp) - v(xdut.sqn))
wrdata lna_ac.dat lna_re lna_im

ac dec 40 1e4 2e10
let bb_re = real(v(xcmp2.inp) - v(xcmp2.inn))
let bb_im = imag(v(xcmp2.inp) - v(xcmp2.inn))
wrdata bb_ac.dat bb_re bb_im

* each noise run leaves its integrated plot current, the spectrum one plot before it
noise v(xdut.det,xdut.ref) vnoise dec 20 1e5 2e10
setplot previous
wrdata det_noise.dat onoise_spectrum
noise v(xcmp2.inp,xcmp2.inn) vd dec 20 1e5 2e10
setplot previous
wrdata bb_noise.dat onoise_spectrum
noise v(xdut.xcmp.inp,xdut.xcmp.inn) vnoise dec 20 1e5 2e10
let cmp_noise_mv = 1e3*onoise_total
echo "cmp_noise_mv = $&cmp_noise_mv" > scalars.txt
noise v(xdut.sqp,xdut.sqn) vnoise lin 21 3.5g 4.5g
setplot previous
wrdata lna_noise.dat onoise_spectrum

* single pulses through the chain, clock held low
save v(xdut.sqp) v(xdut.sqn) v(xdut.det) v(xdut.ref) v(xdut.xcmp.inp) v(xdut.xcmp.inn)
tran 5p 135n 0 5p
let sq = v(xdut.sqp) - v(xdut.sqn)
let det = v(xdut.det) - v(xdut.ref)
let inp_inn = v(xdut.xcmp.inp) - v(xdut.xcmp.inn)
wrdata chain.dat sq det inp_inn
meas tran chain_base find inp_inn at=64n
meas tran chain_edge find inp_inn at=66.1n
let level = chain_edge - chain_base
set chain_level = "$&level"

* comparator clocked at zero input, with its input pair's gm for its own noise
alter vscale dc = 0
alter vclkon dc = 1
save v(clks) v(dout) v(xdut.xcmp.outp) v(xdut.xcmp.outn)
+ @m.xdut.xcmp.xmip.msky130_fd_pr__pfet_01v8[gm] @m.xdut.xcmp.xmin.msky130_fd_pr__pfet_01v8[gm]
tran 10p 12n 0 10p
let gmp = @m.xdut.xcmp.xmip.msky130_fd_pr__pfet_01v8[gm]
let gmn = @m.xdut.xcmp.xmin.msky130_fd_pr__pfet_01v8[gm]
wrdata comparator.dat v(clks) v(xdut.xcmp.outp) v(xdut.xcmp.outn) gmp gmn

* trip point of the threshold with no input, by bisection; the bounds live in the const plot
* the step is held to 10 ps, as in the search with a pulse below, whose decision it needs
setplot const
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
let trip_mv = 1e3*trip
echo "trip_mv = $&trip_mv" >> scalars.txt

* the threshold at which a 4 mv pulse in slot 1 is decided a one at the second edge, bracketed about the chain's level
alter vsingle dc = 4e-3
let low = trip + 0.5*$chain_level - 2e-3
let high = trip + 1.5*$chain_level + 2e-3
let first_mv = 1e3*low
let last_mv = 1e3*high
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
let decided_mv = 500*(low + high)
echo "search_first_mv = $&first_mv" >> scalars.txt
echo "search_last_mv = $&last_mv" >> scalars.txt
echo "search_decided_mv = $&decided_mv" >> scalars.txt
.endc
.end
