tsumi start-up of both bias loops, clock held low
.include ../spice/tsumi_rx.spice

vth vth 0 18m
vclk clk 0 0

* case 1, both supplies ramped over 1 us
vramp vddramp 0 pwl(0 0 1u {vdd})
rsource1 rfin1 0 50
xramp rfin1 clk 0 0 0 0 0 0 vth dout1 clks1 vddramp vddramp 0 tsumi_rx
cload1 dout1 0 10f $ receiving gate

* case 2, full supply with both loops held at zero current
vfull vddfull 0 {vdd}
rsource2 rfin2 0 50
xfull rfin2 clk 0 0 0 0 0 0 vth dout2 clks2 vddfull vddfull 0 tsumi_rx
cload2 dout2 0 10f $ receiving gate
.ic v(xfull.xbias.nbg)=0 v(xfull.xbias.pbg)={vdd} v(xfull.xbias.nbgp)=0 v(xfull.xbias.pbgp)={vdd}

.control
set num_threads=1
save xramp.xbias.rtop xfull.xbias.rtop xramp.xbias.rptat xfull.xbias.rptat
tran 5n 5u 0 5n

* the operating point holds the .ic nodes, so case 2 starts from zero current
let last = length(time) - 1

* constant-gm loop
let vr1 = v(xramp.xbias.rtop)
let vr2 = v(xfull.xbias.rtop)
let end1 = vr1[last]
let end2 = vr2[last]
let out1 = abs(vr1 - end1) gt 0.1*end1
let out2 = abs(vr2 - end2) gt 0.1*end2
let settle1 = vecmax(time*out1)*1e6
let settle2 = vecmax(time*out2)*1e6

* ptat loop
let vp1 = v(xramp.xbias.rptat)
let vp2 = v(xfull.xbias.rptat)
let endp1 = vp1[last]
let endp2 = vp2[last]
let outp1 = abs(vp1 - endp1) gt 0.1*endp1
let outp2 = abs(vp2 - endp2) gt 0.1*endp2
let settlep1 = vecmax(time*outp1)*1e6
let settlep2 = vecmax(time*outp2)*1e6

let settle = settle1
if settle2 > settle
  let settle = settle2
end
if settlep1 > settle
  let settle = settlep1
end
if settlep2 > settle
  let settle = settlep2
end

let start2_mv = vr2[0]*1e3
let startp2_mv = vp2[0]*1e3
let end1_mv = end1*1e3
let end2_mv = end2*1e3
let endp1_mv = endp1*1e3
let endp2_mv = endp2*1e3
echo "case 2 starts at $&start2_mv mV on rtop and $&startp2_mv mV on rptat"
echo "rtop: case 1 ends at $&end1_mv mV after $&settle1 us, case 2 at $&end2_mv mV after $&settle2 us"
echo "rptat: case 1 ends at $&endp1_mv mV after $&settlep1 us, case 2 at $&endp2_mv mV after $&settlep2 us"

* no figure when any end value is below half its typical one, 95 mV of 189 mV on rtop and 37 mV of 74 mV on rptat
if end1 > 0.095
  if end2 > 0.095
    if endp1 > 0.037
      if endp2 > 0.037
        echo "settle_us = $&settle"
      end
    end
  end
end
.endc
.end
