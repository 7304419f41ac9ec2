tsumi start-up of the bias reference, clock held low
.include ../spice/tsumi_rx.spice

vth vth 0 15m
vclk clk 0 0

* case 1, both supplies ramped over 1 us
vramp vddramp 0 pwl(0 0 1u {vdd})
rsource1 rfin1 0 50
xramp rfin1 clk vth dout1 vddramp vddramp 0 tsumi_rx
cload1 dout1 0 10f $ receiving gate

* case 2, full supply with both loops held at zero current
vfull vddfull 0 {vdd}
rsource2 rfin2 0 50
xfull rfin2 clk vth dout2 vddfull vddfull 0 tsumi_rx
cload2 dout2 0 10f $ receiving gate
.ic v(xfull.xbias.nbg)=0 v(xfull.xbias.pbg)={vdd} v(xfull.xbias.nbgp)=0 v(xfull.xbias.pbgp)={vdd}

.control
set num_threads=1
save xramp.xbias.rtop xfull.xbias.rtop
tran 5n 5u 0 5n

* the operating point holds the .ic nodes, so case 2 starts from zero current
let vr1 = v(xramp.xbias.rtop)
let vr2 = v(xfull.xbias.rtop)
let last = length(time) - 1
let end1 = vr1[last]
let end2 = vr2[last]
let out1 = abs(vr1 - end1) gt 0.1*end1
let out2 = abs(vr2 - end2) gt 0.1*end2
let settle1 = vecmax(time*out1)*1e6
let settle2 = vecmax(time*out2)*1e6
let settle = settle1
if settle2 > settle1
  let settle = settle2
end
let start2_mv = vr2[0]*1e3
let end1_mv = end1*1e3
let end2_mv = end2*1e3
echo "case 2 starts at $&start2_mv mV"
echo "case 1 ends at $&end1_mv mV after $&settle1 us, case 2 at $&end2_mv mV after $&settle2 us"

* no figure when either case ends below 95 mV, half the typical 189 mV
if end1 > 0.095
  if end2 > 0.095
    echo "settle_us = $&settle"
  end
end
.endc
.end
