tsumi readiness after power-up, no input: inp - inn at each clock edge from a 1 us supply ramp
.param amp_mv=0
vsym sym 0 0
.include readiness_rig.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clks) v(xdut.xcmp.inp) v(xdut.xcmp.inn)
tran 20p 6u 0 200p
wrdata readiness.dat v(clks) v(xdut.xcmp.inp) v(xdut.xcmp.inn)
.endc
.end
