tsumi power of each block and the signal at each stage, the 31-bit prbs5 of decode
* written by bench/make_decks.sh

.param amp_mv=10
.param first_slot=2
.param bits=31

vsym sym 0 pwl
+ 0 0 1.999e-08 0 2.001e-08 -1 2.999e-08 -1 3.001e-08 -1 3.999e-08 -1
+ 4.001e-08 1 4.999e-08 1 5.001e-08 -1 5.999e-08 -1 6.001e-08 1 6.999e-08 1
+ 7.001e-08 0 7.999e-08 0 8.001e-08 0 8.999e-08 0 9.001e-08 0 9.999e-08 0
+ 1.0001e-07 -1 1.0999e-07 -1 1.1001e-07 -1 1.1999e-07 -1 1.2001e-07 0 1.2999e-07 0
+ 1.3001e-07 -1 1.3999e-07 -1 1.4001e-07 1 1.4999e-07 1 1.5001e-07 1 1.5999e-07 1
+ 1.6001e-07 0 1.6999e-07 0 1.7001e-07 1 1.7999e-07 1 1.8001e-07 0 1.8999e-07 0
+ 1.9001e-07 -1 1.9999e-07 -1 2.0001e-07 0 2.0999e-07 0 2.1001e-07 0 2.1999e-07 0
+ 2.2001e-07 0 2.2999e-07 0 2.3001e-07 0 2.3999e-07 0 2.4001e-07 1 2.4999e-07 1
+ 2.5001e-07 0 2.5999e-07 0 2.6001e-07 0 2.6999e-07 0 2.7001e-07 1 2.7999e-07 1
+ 2.8001e-07 0 2.8999e-07 0 2.9001e-07 1 2.9999e-07 1 3.0001e-07 1 3.0999e-07 1
+ 3.1001e-07 0 3.1999e-07 0 3.2001e-07 0 3.2999e-07 0 3.3e-07 0

.include block_power_rig.spice
.end
