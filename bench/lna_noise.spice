lna noise figure, input port to squarer input
.include ../spice/lna.spice
.include ../spice/squarer.spice
.include ../spice/bbamp.spice
.include ../spice/bias.spice

vdd vdd 0 {vdd}
vemf emf 0 dc 0 ac 1
rsource emf rfin 50 noisy=0
xdut rfin sqp sqn iblna ibbal settle settleb vdd 0 lna

* squarer load, its baseband load and the bias
xsq sqp sqn det ref ibsq settleb vdd 0 squarer
xbb det ref bbp bbn ibbb vdd 0 bbamp
xbias iblna ibbal ibsq ibbb settle settleb vdd 0 bias

.control
set num_threads=1
noise v(sqp,sqn) vemf lin 41 2g 6g
setplot noise1
* the source resistor is silent, so its 290 k noise is added here
let source_noise = 4 * 1.380649e-23 * 290 * 50
let nf_db = 10 * log10(1 + inoise_spectrum^2 / source_noise)
let band = nf_db[15,25]
let nf_max_db = vecmax(band)
let nf_4g_db = nf_db[20]
if length(nf_db) = 41
  echo "nf_max_db = $&nf_max_db"
  echo "nf_4g_db = $&nf_4g_db"
else
  echo "noise bench: sweep incomplete"
end
set wr_singlescale
wrdata lna_noise.dat nf_db
.endc
.end
