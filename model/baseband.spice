tsumi model baseband compression
.include {header}
.include {netlist}

.options reltol=1e-5

* the baseband and comparator copies of blocks.spice at the receiver's operating point there
vvdd vdd 0 {supply}
vvddd vddd 0 {digital}
vvth vth 0 {threshold}
vdet2 det2a 0 dc {level}
vref2 ref2a 0 dc {level}
vd vd 0 dc 0
edet det2 det2a vd 0 0.5
eref ref2 ref2a vd 0 -0.5
ibb2 ibbb2 0 {tail}
xbb2 det2 ref2 bbp2 bbn2 ibbb2 vdd 0 bbamp
xcmp2 bbp2 bbn2 vth 0 dout2 vddd 0 comparator
cload2 dout2 0 10f $ receiving gate and wire

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* compression, differential about the detector level
dc vd -0.3 0.3 2m
let out = v(bbp2) - v(bbn2)
wrdata bb_dc.dat out
.endc
.end
