* the decode of bench/decode.spice run from power-up, included by readiness_decode.spice
.include readiness_rig.spice
.csparam stop_time={10n*(first_slot + bits + 1) + clk_edge + 1n}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(dout) v(clks) v(sym) v(xdut.xcmp.inp) v(xdut.xcmp.inn) v(vddsrc) v(vdddsrc) i(vvdd) i(vvddd)
tran 5p $&stop_time 0 10p
let power = -v(vddsrc)*i(vvdd) - v(vdddsrc)*i(vvddd)
wrdata decode.dat v(dout) v(clks) v(sym) v(xdut.xcmp.inp) v(xdut.xcmp.inn) power
.endc
