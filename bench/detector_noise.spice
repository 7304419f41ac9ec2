detector and baseband noise at the comparator input
.include ../spice/tsumi_rx.spice

* receiver at zero input, clock held low
vdd vdd 0 {vdd}
vth vth 0 18m
vclk clk 0 0
vsig rfsrc 0 dc 0 ac 1
rsource rfsrc rfin 50
xdut rfin clk 0 0 0 0 0 0 vth dout clks vdd vdd 0 tsumi_rx
cload dout 0 10f $ receiving gate

* baseband and comparator alone, driven at the detector level, to split the noise
vdet2 det2 0 dc 0.5 ac 0.5
vref2 ref2 0 dc 0.5 ac -0.5
ibb2 ibbb2 0 20u
xbb2 det2 ref2 bbp2 bbn2 ibbb2 vdd 0 bbamp
xcmp2 bbp2 bbn2 vth clk dout2 vdd 0 comparator
cload2 dout2 0 10f $ receiving gate

.control
set num_threads=1
op
let level = v(xdut.det)

* baseband saturation margin, the least vds - vdsat of its pairs and tails
let headroom = 1
let margin = abs(@m.xdut.xbb.xp1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xbb.xp1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
if margin < headroom
  let headroom = margin
end
let margin = abs(@m.xdut.xbb.xp2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xbb.xp2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
if margin < headroom
  let headroom = margin
end
let margin = abs(@m.xdut.xbb.xp3.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xbb.xp3.msky130_fd_pr__pfet_01v8_lvt[vdsat])
if margin < headroom
  let headroom = margin
end
let margin = abs(@m.xdut.xbb.xp4.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xbb.xp4.msky130_fd_pr__pfet_01v8_lvt[vdsat])
if margin < headroom
  let headroom = margin
end
let margin = abs(@m.xdut.xbb.xp5.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xbb.xp5.msky130_fd_pr__pfet_01v8[vdsat])
if margin < headroom
  let headroom = margin
end
let margin = abs(@m.xdut.xbb.xp6.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xbb.xp6.msky130_fd_pr__pfet_01v8[vdsat])
if margin < headroom
  let headroom = margin
end
let bb_headroom_mv = 1e3*headroom
echo "bb_headroom_mv = $&bb_headroom_mv"
alter vdet2 dc = $&level
alter vref2 dc = $&level

ac lin 1 20e6 20e6
let gain = abs(v(xcmp2.inp) - v(xcmp2.inn))

noise v(xdut.xcmp.inp,xdut.xcmp.inn) vsig dec 20 1e6 20e9
noise v(xdut.det,xdut.ref) vsig dec 20 1e6 20e9
noise v(xcmp2.inp,xcmp2.inn) vdet2 dec 20 1e6 20e9
let total = noise2.onoise_total
let detonly = noise4.onoise_total
let bbonly = noise6.onoise_total
let gain = ac1.gain

* the squarer's share and the baseband's, referred to DET-REF
let sigma_uv = 1e6*total
let noise_to_threshold = total/18e-3
let det_sigma_uv = 1e6*detonly
let det_filtered_uv = 1e6*sqrt(total*total - bbonly*bbonly)/gain
let bb_input_uv = 1e6*bbonly/gain
echo "sigma_uv = $&sigma_uv"
echo "noise_to_threshold = $&noise_to_threshold"
echo "det_sigma_uv = $&det_sigma_uv"
echo "det_filtered_uv = $&det_filtered_uv"
echo "bb_input_uv = $&bb_input_uv"
echo "bb_gain_20mhz = $&gain"
.endc
.end
