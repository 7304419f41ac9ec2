.include coil.spice
.include lna_core.spice

.subckt lna RFIN SQP SQN IBLNA IBBAL SETTLE SETTLEB VDD VSS
xlg RFIN GIN coil l=4.0n $ with ls resonates cgs of m1 and the drawn gate wiring at 4 ghz
xls SRC VSS coil l=0.35n $ real part of the input near 50 ohm
xld VDD LOUT coil l=8.2n $ tunes lout to 4 ghz
xcore GIN SRC LOUT SQP SQN IBLNA IBBAL SETTLE SETTLEB VDD VSS lna_core
.ends lna
