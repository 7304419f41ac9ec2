* the decode pattern through two copies of the receiver
* xdut is tsumi_rx as decode runs it (receiver_rig.spice): its total power, and the signal at each stage for the datasheet
* the second copy is the six blocks of tsumi_rx wired as in spice/tsumi_rx.spice, each from its own
* ideal supply, so that the power of each block can be read; split_error_pct holds their sum to xdut's total
.include receiver_rig.spice

.csparam window_start={10n*first_slot}
.csparam window_stop={10n*(first_slot + bits)}

* the split copy's own 50 ohm source and clock resistors, from the same pulse and clock sources
rsrc_split emf rfin_split 50
rclk_split clksrc clk_split 50

* the split copy: one ideal supply a block, no decoupling needed
vp_lna vdd_lna 0 {vdd}
vp_sq vdd_sq 0 {vdd}
vp_bb vdd_bb 0 {vdd}
vp_cmp vdd_cmp 0 {vdd}
vp_bias vdd_bias 0 {vdd}
vp_ph vdd_ph 0 {vdd}
xlna rfin_split sqp sqn iblna ibbal settle settleb vdd_lna 0 lna
xsq sqp sqn det ref ibsq settleb vdd_sq 0 squarer
xbb det ref bbp bbn ibbb vdd_bb 0 bbamp
xcmp bbp bbn vth clks_split dout_split vdd_cmp 0 comparator
xph clk_split 0 0 0 0 0 0 clks_split vdd_ph 0 clkphase
cclks_split clks_split 0 5f
xbias iblna ibbal ibsq ibbb settle settleb vdd_bias 0 bias
cload_split dout_split 0 10f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(rfin) v(clks) v(sym) v(dout) v(xdut.sqp) v(xdut.sqn) v(xdut.det) v(xdut.ref) v(xdut.bbp) v(xdut.bbn)
+ v(xdut.xcmp.inp) v(xdut.xcmp.inn) v(vddsrc) v(vdddsrc) i(vvdd) i(vvddd)
+ i(vp_lna) i(vp_sq) i(vp_bb) i(vp_cmp) i(vp_bias) i(vp_ph) v(vdd_lna) v(vdd_sq) v(vdd_bb) v(vdd_cmp) v(vdd_bias) v(vdd_ph)
tran 5p $&stop_time 0 10p
wrdata block_power.dat v(rfin) v(clks) v(sym) v(dout) v(xdut.sqp)-v(xdut.sqn) v(xdut.det)-v(xdut.ref)
+ v(xdut.bbp)-v(xdut.bbn) v(xdut.xcmp.inp)-v(xdut.xcmp.inn)

* mean power over the pattern's slots, as decode reads power_mw
let total = -v(vddsrc)*i(vvdd) - v(vdddsrc)*i(vvddd)
let lna = -v(vdd_lna)*i(vp_lna)
let squarer = -v(vdd_sq)*i(vp_sq)
let bbamp = -v(vdd_bb)*i(vp_bb)
let comparator = -v(vdd_cmp)*i(vp_cmp)
let bias = -v(vdd_bias)*i(vp_bias)
let clkphase = -v(vdd_ph)*i(vp_ph)
meas tran total_w avg total from=$&window_start to=$&window_stop
meas tran lna_w avg lna from=$&window_start to=$&window_stop
meas tran squarer_w avg squarer from=$&window_start to=$&window_stop
meas tran bbamp_w avg bbamp from=$&window_start to=$&window_stop
meas tran comparator_w avg comparator from=$&window_start to=$&window_stop
meas tran bias_w avg bias from=$&window_start to=$&window_stop
meas tran clkphase_w avg clkphase from=$&window_start to=$&window_stop
let total_mw = 1e3*total_w
let lna_mw = 1e3*lna_w
let squarer_mw = 1e3*squarer_w
let bbamp_mw = 1e3*bbamp_w
let comparator_mw = 1e3*comparator_w
let bias_mw = 1e3*bias_w
let clkphase_mw = 1e3*clkphase_w
let sum_mw = lna_mw + squarer_mw + bbamp_mw + comparator_mw + bias_mw + clkphase_mw
let split_error_pct = 100*(sum_mw - total_mw)/total_mw
echo "total_mw = $&total_mw"
echo "lna_mw = $&lna_mw"
echo "squarer_mw = $&squarer_mw"
echo "bbamp_mw = $&bbamp_mw"
echo "comparator_mw = $&comparator_mw"
echo "bias_mw = $&bias_mw"
echo "clkphase_mw = $&clkphase_mw"
echo "sum_mw = $&sum_mw"
echo "split_error_pct = $&split_error_pct"
.endc
