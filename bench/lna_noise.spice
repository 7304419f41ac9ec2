lna noise figure, input port to squarer input
.include ../spice/lna.spice
.include ../spice/squarer.spice
.include ../spice/bbamp.spice
.include ../spice/bias.spice

vdd vdd 0 {vdd}
vemf emf 0 dc 0 ac 1
rsource emf rfin 50 noisy=0
xdut rfin sqp sqn iblna ibbal vdd 0 lna

* squarer load, its baseband load and the bias
xsq sqp sqn det ref ibsq vdd 0 squarer
xbb det ref bbp bbn ibbb vdd 0 bbamp
xbias iblna ibbal ibsq ibbb vdd 0 bias

.control
set num_threads=1
noise v(sqp,sqn) vemf lin 21 3.5g 4.5g
setplot noise1
* the source resistor is silent, so its 290 k noise is added here
let source_noise = 4 * 1.380649e-23 * 290 * 50
let nf_db = 10 * log10(1 + inoise_spectrum^2 / source_noise)
let nf_max_db = vecmax(nf_db)
let nf_4g_db = nf_db[10]
if length(nf_db) = 21
  echo "nf_max_db = $&nf_max_db"
  echo "nf_4g_db = $&nf_4g_db"
else
  echo "noise bench: sweep incomplete"
end
.endc
.end
