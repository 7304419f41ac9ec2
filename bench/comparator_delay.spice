tsumi comparator delay from the clock edge at 1 mV and 0.1 mV of overdrive
.include ../spice/squarer.spice
.include ../spice/bbamp.spice
.include ../spice/comparator.spice
.include ../spice/bias.spice

.param edge=1n
.csparam edge={edge}
.csparam half={vdd/2}

* the comparator behind the baseband, with the squarer at zero input behind the balun's 700 ohm loads
.subckt chain VTH CLK DOUT VDD VDDD VSS
rsourcep sqp VSS 700
rsourcen sqn VSS 700
xsq sqp sqn det ref ibsq settleb VDD VSS squarer
xbb det ref bbp bbn ibbb VDD VSS bbamp
xbias VSS VSS ibsq ibbb settle settleb VDD VSS bias $ lna and balun mirrors sunk to ground
xcmp bbp bbn VTH CLK DOUT VDDD VSS comparator
cload DOUT VSS 10f $ receiving gate and wire
.ends chain

vdd vdd 0 {vdd}
vvddd vddd 0 {vdd}

* one clock edge through 50 ohm for each chain
vclk clksrc 0 pwl(0 0 {edge - 50p} 0 {edge + 50p} {vdd})
rclkrise clksrc clkrise 50
rclkfall clksrc clkfall 50

* each latch is preset against its decision, so that dout must move
* a decision made on an earlier edge would need some 400 ns of idle clock for the 50 ns input coupling
* and the kickback to settle, while the operating point sets inn to vth exactly
vtriprise vthrise 0 0
vtripfall vthfall 0 0
xrise vthrise clkrise doutrise vdd vddd 0 chain
xfall vthfall clkfall doutfall vdd vddd 0 chain
.ic v(xrise.xcmp.q)=0 v(xrise.xcmp.qb)={vdd} v(xfall.xcmp.q)={vdd} v(xfall.xcmp.qb)=0

.control
set num_threads=1
save clkrise clkfall doutrise doutfall

* trip point of each chain with no input, by bisection, since it moves with the preset state by tens of uv
* dout high means vth was below it
* the bounds live in the const plot, since every tran makes a new current plot
setplot const
let lowrise = -30e-3
let highrise = 30e-3
let lowfall = -30e-3
let highfall = 30e-3
repeat 17
  setplot const
  let middlerise = (lowrise + highrise)/2
  let middlefall = (lowfall + highfall)/2
  alter vtriprise dc = $&middlerise
  alter vtripfall dc = $&middlefall
  tran 5p 4n 0 5p
  let heldrise = doutrise[length(doutrise) - 1]
  let heldfall = doutfall[length(doutfall) - 1]
  set decidedrise = "$&heldrise"
  set decidedfall = "$&heldfall"
  setplot const
  if $decidedrise > $&half
    let lowrise = middlerise
  else
    let highrise = middlerise
  end
  if $decidedfall > $&half
    let lowfall = middlefall
  else
    let highfall = middlefall
  end
end
let triprise = (lowrise + highrise)/2
let tripfall = (lowfall + highfall)/2
let trip_mv = 500*(triprise + tripfall)
let hysteresis_uv = 1e6*(triprise - tripfall)
echo "trip_mv = $&trip_mv"
echo "hysteresis_uv = $&hysteresis_uv"

* delay from clk to dout at half the supply; a meas that fails leaves its vector at -1
let overdrive = vector(2)
let overdrive[0] = 1e-3
let overdrive[1] = 0.1e-3
let worst = vector(2) - 10
let index = 0
repeat 2
  setplot const
  let below = triprise - overdrive[index]
  let above = tripfall + overdrive[index]
  alter vtriprise dc = $&below
  alter vtripfall dc = $&above
  tran 5p 4n 0 5p
  let delayrise = -1
  let delayfall = -1
  meas tran delayrise trig v(clkrise) val=$&half rise=1 targ v(doutrise) val=$&half rise=1
  meas tran delayfall trig v(clkfall) val=$&half rise=1 targ v(doutfall) val=$&half fall=1
  set risen = "$&delayrise"
  set fallen = "$&delayfall"
  setplot const
  let rise_ns = 1e9*$risen
  let fall_ns = 1e9*$fallen
  let od_uv = 1e6*overdrive[index]
  echo "overdrive $&od_uv uV: dout rises after $&rise_ns ns, falls after $&fall_ns ns"
  if rise_ns > 0
    if fall_ns > 0
      let worst[index] = rise_ns
      if fall_ns > rise_ns
        let worst[index] = fall_ns
      end
    end
  end
  let index = index + 1
end

if worst[0] > 0
  let delay_1mv_ns = worst[0]
  echo "delay_1mv_ns = $&delay_1mv_ns"
end
if worst[1] > 0
  let delay_100uv_ns = worst[1]
  echo "delay_100uv_ns = $&delay_100uv_ns"
end
.endc
.end
