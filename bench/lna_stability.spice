lna stability, input port to lna output
.include ../spice/lna.spice
.include ../spice/squarer.spice
.include ../spice/bbamp.spice
.include ../spice/bias.spice

vdd vdd 0 {vdd}
xdut rfin sqp sqn iblna ibbal settle settleb vdd 0 lna
vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vport2 port2 0 dc 0 ac 1 portnum 2 z0 50
cblock port2 xdut.lout 10n $ keeps the port off the lout bias

* squarer load, its baseband load and the bias
xsq sqp sqn det ref ibsq settleb vdd 0 squarer
xbb det ref bbp bbn ibbb vdd 0 bbamp
xbias iblna ibbal ibsq ibbb settle settleb vdd 0 bias

.control
set num_threads=1
sp dec 50 0.1g 20g
let s11c = real(s_1_1) - j(imag(s_1_1))
let delta = s_1_1 * s_2_2 - s_1_2 * s_2_1
let mu = (1 - mag(s_1_1)^2) / (mag(s_2_2 - s11c * delta) + mag(s_1_2 * s_2_1))
let mu_min = vecmin(mu)
if length(mu) > 100
  echo "mu_min = $&mu_min"
else
  echo "stability bench: sp sweep incomplete"
end
.endc
.end
