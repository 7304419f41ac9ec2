lna input match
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
save rfin
ac lin 201 2g 6g
let s11_db = db(2 * v(rfin) - 1)
let band = s11_db[75,125]
let s11_max_db = vecmax(band)
let s11_4g_db = s11_db[100]
if length(s11_db) = 201
  echo "s11_max_db = $&s11_max_db"
  echo "s11_4g_db = $&s11_4g_db"
else
  echo "s11 bench: ac sweep incomplete"
end
set wr_singlescale
wrdata lna_s11.dat s11_db
.endc
.end
