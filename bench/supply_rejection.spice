tsumi supply rejection, ac on each supply pin behind its bond wire to the comparator input, clock held low
.include ../spice/tsumi_rx.spice

* antenna, clock low, supplies through the bond wires of decode, vth as decode sets it
rsrc 0 rfin 50
vclk clk 0 0
vvdd vddsrc 0 dc {vdd} ac 1
lvdd vddsrc vddwire 1n
rvdd vddwire vdd 0.5
vvddd vdddsrc 0 dc {vdd} ac 0
lvddd vdddsrc vdddwire 1n
rvddd vdddwire vddd 0.5
vvth vth 0 18m

xdut rfin clk 0 0 0 0 0 0 vth dout clks vdd vddd 0 tsumi_rx
cload dout 0 10f $ receiving gate and wire

.control
set num_threads=1
save v(xdut.xcmp.inp) v(xdut.xcmp.inn) v(xdut.det) v(xdut.ref) v(vdd)

* the analog supply, |inp - inn| per volt at the vdd pin
ac dec 100 1meg 1.2g
let tr = abs(v(xdut.xcmp.inp) - v(xdut.xcmp.inn))
set wr_singlescale
wrdata supply_rejection.dat tr
let det = abs(v(xdut.det) - v(xdut.ref))
meas ac vv_1meg find tr at=1meg
meas ac vv_10meg find tr at=10meg
meas ac vv_100meg find tr at=100meg
meas ac vv_1g find tr at=1g
meas ac peak max tr from=1meg to=1g
meas ac peak_at max_at tr from=1meg to=1g
meas ac det_peak max det from=1meg to=1g
let peak_mhz = peak_at/1e6
echo "vdd_1mhz_vv = $&vv_1meg"
echo "vdd_10mhz_vv = $&vv_10meg"
echo "vdd_100mhz_vv = $&vv_100meg"
echo "vdd_1ghz_vv = $&vv_1g"
echo "vdd_peak_mhz = $&peak_mhz"
echo "det_ref_peak_vv = $&det_peak"
echo "vdd_peak_vv = $&peak"

* the digital supply
alter @vvdd[acmag] = 0
alter @vvddd[acmag] = 1
ac dec 100 1meg 1.2g
let trd = abs(v(xdut.xcmp.inp) - v(xdut.xcmp.inn))
meas ac vvd_10meg find trd at=10meg
meas ac vvd_100meg find trd at=100meg
meas ac dpeak max trd from=1meg to=1g
meas ac dpeak_at max_at trd from=1meg to=1g
let dpeak_mhz = dpeak_at/1e6
echo "vddd_10mhz_vv = $&vvd_10meg"
echo "vddd_100mhz_vv = $&vvd_100meg"
echo "vddd_peak_mhz = $&dpeak_mhz"
echo "vddd_peak_vv = $&dpeak"
.endc
.end
