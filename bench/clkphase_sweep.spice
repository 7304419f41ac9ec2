tsumi clock phase line, delay from clk to clks at each of the 64 codes, and its supply current
.include ../spice/clkphase.spice

.csparam half={vdd/2}

* one clock pulse through the line for each code, so that no edge is taken for the one before it;
* clks loaded by the comparator's clock buffer and a logic input
vvddd vddd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 2n 100p 100p 4.9n 1)
vph5 ph5 0 0
vph4 ph4 0 0
vph3 ph3 0 0
vph2 ph2 0 0
vph1 ph1 0 0
vph0 ph0 0 0
xdut clk ph5 ph4 ph3 ph2 ph1 ph0 clks vddd 0 clkphase
xloadn clksb clks 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as the comparator's clock buffer
xloadp clksb clks vddd vddd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
cload clks 0 5f $ wire and logic input

.control
set num_threads=1
save clk clks vvddd#branch
setplot const
* zeros, so that a code left unmeasured breaks the range and the steps rather than reading as met
let delays = 0*vector(64)
let high = 0*vector(64)
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
  let bit5 = floor($code/32)
  let bit4 = floor($code/16) - 2*floor($code/32)
  let bit3 = floor($code/8) - 2*floor($code/16)
  let bit2 = floor($code/4) - 2*floor($code/8)
  let bit1 = floor($code/2) - 2*floor($code/4)
  let bit0 = $code - 2*floor($code/2)
  let level5 = 2*$&half*bit5
  let level4 = 2*$&half*bit4
  let level3 = 2*$&half*bit3
  let level2 = 2*$&half*bit2
  let level1 = 2*$&half*bit1
  let level0 = 2*$&half*bit0
  alter vph5 dc = $&level5
  alter vph4 dc = $&level4
  alter vph3 dc = $&level3
  alter vph2 dc = $&level2
  alter vph1 dc = $&level1
  alter vph0 dc = $&level0
  tran 5p 36n 0 10p
  meas tran rise when v(clks)=$&half rise=1
  meas tran fall when v(clks)=$&half fall=1
  let delay = rise - 2.05e-9
  let width = fall - rise
  set delay = "$&delay"
  set width = "$&width"
  setplot const
  let delays[$code] = $delay
  let high[$code] = $width
end

* steps, range and the clock's high time
let steps = delays[1,63] - delays[0,62]
let range_ns = 1e9*(delays[63] - delays[0])
let step_max_ns = 1e9*vecmax(steps)
let step_min_ns = 1e9*vecmin(steps)
let delay0_ns = 1e9*delays[0]
let high_min_ns = 1e9*vecmin(high)
let high_max_ns = 1e9*vecmax(high)
echo "delay0_ns = $&delay0_ns"
echo "range_ns = $&range_ns"
echo "step_max_ns = $&step_max_ns"
echo "step_min_ns = $&step_min_ns"
echo "high_min_ns = $&high_min_ns"
echo "high_max_ns = $&high_max_ns"
print delays > clkphase_sweep.txt

* supply power at 100 MHz with the code of longest delay, every group running, and with code 0
let supply = 2*half
alter vclk pulse = [ 0 $&supply 2n 100p 100p 4.9n 10n ]
tran 5p 100n 0 10p
meas tran current63 avg vvddd#branch from=40n to=100n
let power_max_mw = -1e3*current63*$&half*2
echo "power_max_mw = $&power_max_mw"
alter vph5 dc = 0
alter vph4 dc = 0
alter vph3 dc = 0
alter vph2 dc = 0
alter vph1 dc = 0
alter vph0 dc = 0
tran 5p 100n 0 10p
meas tran current0 avg vvddd#branch from=40n to=100n
let power_code0_mw = -1e3*current0*$&half*2
echo "power_code0_mw = $&power_code0_mw"
.endc
.end
