tsumi filtered pulse at the comparator input, clock held low
.include ../spice/tsumi_rx.spice

.param amp_mv=5
.param pulse_a=1.2636e19
.param pulse_f=4e9

* one pulse centred at 15 ns, emf twice the matched port amplitude
bemf emf 0 v = 2e-3*amp_mv * exp(-pulse_a * (time - 15n)^2) * cos(2*pi*pulse_f*(time - 15n))
rsrc emf rfin 50

vclk clk 0 0
vvdd vddsrc 0 {vdd}
lvdd vddsrc vddwire 1n
rvdd vddwire vdd 0.5
vvddd vdddsrc 0 {vdd}
lvddd vdddsrc vdddwire 1n
rvddd vdddwire vddd 0.5
vvth vth 0 18m

xdut rfin clk 0 0 0 0 0 0 vth dout clks vdd vddd 0 tsumi_rx
cload dout 0 10f $ receiving gate and wire

.control
set num_threads=1
save v(xdut.xcmp.inp) v(xdut.xcmp.inn)
tran 5p 25n 0 10p
let pulse = v(xdut.xcmp.inp) - v(xdut.xcmp.inn)
meas tran base find pulse at=14n
meas tran top max pulse from=14n to=20n
meas tran top_at max_at pulse from=14n to=20n

* the 90% window, measured from the baseline before the pulse
let level = base + 0.9*(top - base)
meas tran opens when pulse=$&level rise=1 from=14n
meas tran closes when pulse=$&level fall=1 from=14n
let peak_ns = 1e9*(top_at - 15n)
let window_ps = 1e12*(closes - opens)
let height_mv = 1e3*(top - base)
echo "peak_ns = $&peak_ns"
echo "window_ps = $&window_ps"
echo "height_mv = $&height_mv"
.endc
.end
