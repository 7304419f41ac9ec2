tsumi decode after power-up, the 31-bit prbs5 of decode with its first pulse 2 us after a 1 us supply ramp
* written by bench/make_decks.sh

.param amp_mv=10
.param first_slot=300
.param bits=31

vsym sym 0 pwl
+ 0 0 2.99999e-06 0 3.00001e-06 -1 3.00999e-06 -1 3.01001e-06 -1 3.01999e-06 -1
+ 3.02001e-06 1 3.02999e-06 1 3.03001e-06 -1 3.03999e-06 -1 3.04001e-06 1 3.04999e-06 1
+ 3.05001e-06 0 3.05999e-06 0 3.06001e-06 0 3.06999e-06 0 3.07001e-06 0 3.07999e-06 0
+ 3.08001e-06 -1 3.08999e-06 -1 3.09001e-06 -1 3.09999e-06 -1 3.10001e-06 0 3.10999e-06 0
+ 3.11001e-06 -1 3.11999e-06 -1 3.12001e-06 1 3.12999e-06 1 3.13001e-06 1 3.13999e-06 1
+ 3.14001e-06 0 3.14999e-06 0 3.15001e-06 1 3.15999e-06 1 3.16001e-06 0 3.16999e-06 0
+ 3.17001e-06 -1 3.17999e-06 -1 3.18001e-06 0 3.18999e-06 0 3.19001e-06 0 3.19999e-06 0
+ 3.20001e-06 0 3.20999e-06 0 3.21001e-06 0 3.21999e-06 0 3.22001e-06 1 3.22999e-06 1
+ 3.23001e-06 0 3.23999e-06 0 3.24001e-06 0 3.24999e-06 0 3.25001e-06 1 3.25999e-06 1
+ 3.26001e-06 0 3.26999e-06 0 3.27001e-06 1 3.27999e-06 1 3.28001e-06 1 3.28999e-06 1
+ 3.29001e-06 0 3.29999e-06 0 3.30001e-06 0 3.30999e-06 0 3.31e-06 0

.include readiness_decode_rig.spice
.end
