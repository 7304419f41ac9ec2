tsumi pulse synchronisation over a 100-bit burst, a preamble of 64 ones then the prbs5 repeated
* written by bench/make_decks.sh

.param amp_mv=10
.param first_slot=4
.param bits=164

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
+ 9.9001e-07 -1 9.9999e-07 -1 1.00001e-06 -1 1.00999e-06 -1 1.01001e-06 -1 1.01999e-06 -1
+ 1.02001e-06 1 1.02999e-06 1 1.03001e-06 1 1.03999e-06 1 1.04001e-06 0 1.04999e-06 0
+ 1.05001e-06 0 1.05999e-06 0 1.06001e-06 0 1.06999e-06 0 1.07001e-06 1 1.07999e-06 1
+ 1.08001e-06 1 1.08999e-06 1 1.09001e-06 0 1.09999e-06 0 1.10001e-06 -1 1.10999e-06 -1
+ 1.11001e-06 1 1.11999e-06 1 1.12001e-06 1 1.12999e-06 1 1.13001e-06 0 1.13999e-06 0
+ 1.14001e-06 -1 1.14999e-06 -1 1.15001e-06 0 1.15999e-06 0 1.16001e-06 -1 1.16999e-06 -1
+ 1.17001e-06 0 1.17999e-06 0 1.18001e-06 0 1.18999e-06 0 1.19001e-06 0 1.19999e-06 0
+ 1.20001e-06 0 1.20999e-06 0 1.21001e-06 -1 1.21999e-06 -1 1.22001e-06 0 1.22999e-06 0
+ 1.23001e-06 0 1.23999e-06 0 1.24001e-06 1 1.24999e-06 1 1.25001e-06 0 1.25999e-06 0
+ 1.26001e-06 1 1.26999e-06 1 1.27001e-06 1 1.27999e-06 1 1.28001e-06 0 1.28999e-06 0
+ 1.29001e-06 0 1.29999e-06 0 1.30001e-06 1 1.30999e-06 1 1.31001e-06 1 1.31999e-06 1
+ 1.32001e-06 -1 1.32999e-06 -1 1.33001e-06 -1 1.33999e-06 -1 1.34001e-06 1 1.34999e-06 1
+ 1.35001e-06 0 1.35999e-06 0 1.36001e-06 0 1.36999e-06 0 1.37001e-06 0 1.37999e-06 0
+ 1.38001e-06 -1 1.38999e-06 -1 1.39001e-06 -1 1.39999e-06 -1 1.40001e-06 0 1.40999e-06 0
+ 1.41001e-06 -1 1.41999e-06 -1 1.42001e-06 -1 1.42999e-06 -1 1.43001e-06 -1 1.43999e-06 -1
+ 1.44001e-06 0 1.44999e-06 0 1.45001e-06 1 1.45999e-06 1 1.46001e-06 0 1.46999e-06 0
+ 1.47001e-06 -1 1.47999e-06 -1 1.48001e-06 0 1.48999e-06 0 1.49001e-06 0 1.49999e-06 0
+ 1.50001e-06 0 1.50999e-06 0 1.51001e-06 0 1.51999e-06 0 1.52001e-06 1 1.52999e-06 1
+ 1.53001e-06 0 1.53999e-06 0 1.54001e-06 0 1.54999e-06 0 1.55001e-06 -1 1.55999e-06 -1
+ 1.56001e-06 0 1.56999e-06 0 1.57001e-06 -1 1.57999e-06 -1 1.58001e-06 1 1.58999e-06 1
+ 1.59001e-06 0 1.59999e-06 0 1.60001e-06 0 1.60999e-06 0 1.61001e-06 -1 1.61999e-06 -1
+ 1.62001e-06 -1 1.62999e-06 -1 1.63001e-06 -1 1.63999e-06 -1 1.64001e-06 -1 1.64999e-06 -1
+ 1.65001e-06 -1 1.65999e-06 -1 1.66001e-06 0 1.66999e-06 0 1.67001e-06 0 1.67999e-06 0
+ 1.68e-06 0

.include sync_rig.spice
.end
