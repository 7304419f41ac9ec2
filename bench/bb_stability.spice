tsumi baseband step response, driven from the squarer and loaded by the comparator
.include ../spice/squarer.spice
.include ../spice/bbamp.spice
.include ../spice/comparator.spice
.include ../spice/bias.spice

.param step_mv=8
.param step_at=2n
.csparam step_at={step_at}

* step at one squarer input through the balun's 700 ohm load, other input held through the same
vdd vdd 0 {vdd}
vstep stepsrc 0 dc 0 ac 1 pwl(0 0 {step_at} 0 {step_at + 80p} {1e-3*step_mv})
rsourcep stepsrc sqp 700
rsourcen sqn 0 700

* squarer, baseband, comparator with the clock held low, bias
vth vth 0 18m
vclk clk 0 0
xsq sqp sqn det ref ibsq settleb vdd 0 squarer
xbb det ref bbp bbn ibbb vdd 0 bbamp
xcmp bbp bbn vth clk dout vdd 0 comparator
cload dout 0 10f $ receiving gate
xbias 0 0 ibsq ibbb settle settleb vdd 0 bias $ lna and balun mirrors sunk to ground

.control
set num_threads=1
save det ref bbp bbn

* small-signal response for the datasheet, referred to 20 mhz above the squarer's gate high-pass
ac dec 100 1e6 10e9
let gain = mag(v(bbp) - v(bbn))
let hertz = real(frequency)
let reference = gain[130]
let peaking_db = db(vecmax(gain)/reference)
let below = (gain lt reference/sqrt(2)) * (hertz gt 20e6)
let bw_mhz = vecmin(hertz*below + 1e15*(1 - below))/1e6
if bw_mhz < 1e8
  echo "bw_mhz = $&bw_mhz"
  echo "peaking_db = $&peaking_db"
end

tran 5p 14n 0 5p
linearize v(bbp) v(bbn) v(det) v(ref)
let out = v(bbp) - v(bbn)
let input = v(det) - v(ref)
let last = length(time) - 1

* bbp-bbn rather than the comparator input, whose 50 ns coupling droops 2% a ns and blurs the ringing
* the squarer's gate recovers in about 200 ns, so the settled output still droops by up to 1% a ns
* the final value is therefore a line through the means 5 to 7 ns and 7 to 9 ns after the step, carried back
let before = (time gt step_at - 1n) * (time lt step_at)
let early = (time gt step_at + 5n) * (time lt step_at + 7n)
let late = (time gt step_at + 7n) * (time lt step_at + 9n)
let initial = mean(out*before)/mean(before)
let settled = mean(out*early)/mean(early)
let droop = (mean(out*late)/mean(late) - settled)/2n
let final = settled + droop*(time - step_at - 6n)
let height = settled - initial
let sense = 2*(height gt 0) - 1
let window = (time gt step_at) * (time lt step_at + 9n)
let overshoot_pct = 100*vecmax(sense*(out - final)*window)/abs(height)
* a monotonic step settles from below, where the line through the droop can sit a hair above it
if overshoot_pct < 0
  let overshoot_pct = 0
end
let out_step_mv = 1e3*abs(height)
let droop_pct_ns = -1e-7*sense*droop/abs(height)
let det_step_mv = 1e3*abs(mean(input*early)/mean(early) - mean(input*before)/mean(before))

* 10 to 90% rise
let crossed10 = (sense*(out - initial) gt 0.1*abs(height)) * (time gt step_at)
let crossed90 = (sense*(out - initial) gt 0.9*abs(height)) * (time gt step_at)
let rise_ps = 1e12*(vecmin(time*crossed90 + (1 - crossed90)) - vecmin(time*crossed10 + (1 - crossed10)))

echo "det_step_mv = $&det_step_mv"
echo "out_step_mv = $&out_step_mv"
echo "droop_pct_ns = $&droop_pct_ns"

* no figure from a run cut short or a step too small to resolve
if time[last] > step_at + 9n
  if out_step_mv > 5
    echo "overshoot_pct = $&overshoot_pct"
    echo "rise_ps = $&rise_ps"
  end
end
.endc
.end
