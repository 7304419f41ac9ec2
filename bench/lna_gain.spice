lna gain, input port to squarer input
.include ../spice/lna.spice
.include ../spice/squarer.spice
.include ../spice/bbamp.spice
.include ../spice/bias.spice

vdd vdd 0 {vdd}
vemf emf 0 dc 0 ac 1
rsource emf rfin 50
xdut rfin sqp sqn iblna ibbal settle settleb vdd 0 lna

* squarer load, its baseband load and the bias
xsq sqp sqn det ref ibsq settleb vdd 0 squarer
xbb det ref bbp bbn ibbb vdd 0 bbamp
xbias iblna ibbal ibsq ibbb settle settleb vdd 0 bias

.control
set num_threads=1
save sqp sqn
ac lin 201 2g 6g
* the matched port carries half the emf
let gain_db = db((v(sqp) - v(sqn)) / 0.5)
let band = gain_db[75,125]
let gain_min_db = vecmin(band)
let gain_4g_db = gain_db[100]
if length(gain_db) = 201
  echo "gain_min_db = $&gain_min_db"
  echo "gain_4g_db = $&gain_4g_db"
else
  echo "gain bench: ac sweep incomplete"
end
set wr_singlescale
wrdata lna_gain.dat gain_db
.endc
.end
