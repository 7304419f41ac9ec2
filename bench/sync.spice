tsumi pulse synchronisation, a preamble of 64 ones then the 31-bit prbs5, clock at any phase
* written by bench/make_decks.sh

.param amp_mv=10
.param first_slot=4
.param bits=95

vsym sym 0 pwl
+ 0 0 3.999e-08 0 4.001e-08 -1 4.999e-08 -1 5.001e-08 -1 5.999e-08 -1
+ 6.001e-08 1 6.999e-08 1 7.001e-08 -1 7.999e-08 -1 8.001e-08 1 8.999e-08 1
+ 9.001e-08 1 9.999e-08 1 1.0001e-07 1 1.0999e-07 1 1.1001e-07 1 1.1999e-07 1
+ 1.2001e-07 -1 1.2999e-07 -1 1.3001e-07 -1 1.3999e-07 -1 1.4001e-07 1 1.4999e-07 1
+ 1.5001e-07 -1 1.5999e-07 -1 1.6001e-07 1 1.6999e-07 1 1.7001e-07 1 1.7999e-07 1
+ 1.8001e-07 1 1.8999e-07 1 1.9001e-07 1 1.9999e-07 1 2.0001e-07 -1 2.0999e-07 -1
+ 2.1001e-07 -1 2.1999e-07 -1 2.2001e-07 1 2.2999e-07 1 2.3001e-07 -1 2.3999e-07 -1
+ 2.4001e-07 1 2.4999e-07 1 2.5001e-07 1 2.5999e-07 1 2.6001e-07 1 2.6999e-07 1
+ 2.7001e-07 -1 2.7999e-07 -1 2.8001e-07 1 2.8999e-07 1 2.9001e-07 1 2.9999e-07 1
+ 3.0001e-07 1 3.0999e-07 1 3.1001e-07 1 3.1999e-07 1 3.2001e-07 1 3.2999e-07 1
+ 3.3001e-07 1 3.3999e-07 1 3.4001e-07 1 3.4999e-07 1 3.5001e-07 1 3.5999e-07 1
+ 3.6001e-07 -1 3.6999e-07 -1 3.7001e-07 -1 3.7999e-07 -1 3.8001e-07 1 3.8999e-07 1
+ 3.9001e-07 1 3.9999e-07 1 4.0001e-07 1 4.0999e-07 1 4.1001e-07 1 4.1999e-07 1
+ 4.2001e-07 -1 4.2999e-07 -1 4.3001e-07 -1 4.3999e-07 -1 4.4001e-07 1 4.4999e-07 1
+ 4.5001e-07 -1 4.5999e-07 -1 4.6001e-07 -1 4.6999e-07 -1 4.7001e-07 1 4.7999e-07 1
+ 4.8001e-07 1 4.8999e-07 1 4.9001e-07 -1 4.9999e-07 -1 5.0001e-07 1 5.0999e-07 1
+ 5.1001e-07 -1 5.1999e-07 -1 5.2001e-07 -1 5.2999e-07 -1 5.3001e-07 1 5.3999e-07 1
+ 5.4001e-07 -1 5.4999e-07 -1 5.5001e-07 1 5.5999e-07 1 5.6001e-07 -1 5.6999e-07 -1
+ 5.7001e-07 -1 5.7999e-07 -1 5.8001e-07 -1 5.8999e-07 -1 5.9001e-07 -1 5.9999e-07 -1
+ 6.0001e-07 -1 6.0999e-07 -1 6.1001e-07 1 6.1999e-07 1 6.2001e-07 -1 6.2999e-07 -1
+ 6.3001e-07 -1 6.3999e-07 -1 6.4001e-07 1 6.4999e-07 1 6.5001e-07 1 6.5999e-07 1
+ 6.6001e-07 -1 6.6999e-07 -1 6.7001e-07 1 6.7999e-07 1 6.8001e-07 -1 6.8999e-07 -1
+ 6.9001e-07 -1 6.9999e-07 -1 7.0001e-07 1 7.0999e-07 1 7.1001e-07 -1 7.1999e-07 -1
+ 7.2001e-07 -1 7.2999e-07 -1 7.3001e-07 0 7.3999e-07 0 7.4001e-07 0 7.4999e-07 0
+ 7.5001e-07 0 7.5999e-07 0 7.6001e-07 1 7.6999e-07 1 7.7001e-07 1 7.7999e-07 1
+ 7.8001e-07 0 7.8999e-07 0 7.9001e-07 1 7.9999e-07 1 8.0001e-07 1 8.0999e-07 1
+ 8.1001e-07 -1 8.1999e-07 -1 8.2001e-07 0 8.2999e-07 0 8.3001e-07 -1 8.3999e-07 -1
+ 8.4001e-07 0 8.4999e-07 0 8.5001e-07 -1 8.5999e-07 -1 8.6001e-07 0 8.6999e-07 0
+ 8.7001e-07 0 8.7999e-07 0 8.8001e-07 0 8.8999e-07 0 8.9001e-07 0 8.9999e-07 0
+ 9.0001e-07 -1 9.0999e-07 -1 9.1001e-07 0 9.1999e-07 0 9.2001e-07 0 9.2999e-07 0
+ 9.3001e-07 -1 9.3999e-07 -1 9.4001e-07 0 9.4999e-07 0 9.5001e-07 1 9.5999e-07 1
+ 9.6001e-07 -1 9.6999e-07 -1 9.7001e-07 0 9.7999e-07 0 9.8001e-07 0 9.8999e-07 0
+ 9.9e-07 0

.include sync_rig.spice
.end
