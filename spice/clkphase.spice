* one inverting rc cell; a linear poly resistor into a pair of gate capacitors sets the ramp. the gate oxide's
* capacitance falls at the slow corner as the poly's resistance rises, so the delay moves less over the corners
* than a mim capacitor's or the devices' would let it
.subckt clkphase_cell A Y VDD VSS RL=1
xn m A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ smallest
xp m A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the nmos, threshold near mid-supply
xr m Y VSS sky130_fd_pr__res_high_po_0p35 l={RL} $ length set by each instance, about 0.0185 ns a code for each um of a step's two cells at tt
xcn VSS Y VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ about 5 ff while y is high
xcp VDD Y VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ about 5 ff while y is low
.ends clkphase_cell

* two cells, so that each clock edge sees one rising and one falling ramp and the duty cycle holds
.subckt clkphase_step A Y VDD VSS RL=1
x1 A mid VDD VSS clkphase_cell RL={RL}
x2 mid Y VDD VSS clkphase_cell RL={RL}
.ends clkphase_step

.subckt clkphase_gated_step A EN Y VDD VSS RL=1
xna m A inner VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ two in series, as strong as one cell's nmos
xnb inner EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as xna
xpa m A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as a cell's pmos
xpb m EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as xpa
xr m mid VSS sky130_fd_pr__res_high_po_0p35 l={RL} $ as in clkphase_cell
xcn VSS mid VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ as in clkphase_cell
xcp VDD mid VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ as in clkphase_cell
x2 mid Y VDD VSS clkphase_cell RL={RL}
.ends clkphase_gated_step

.subckt clkphase_gated_buffer A EN Y VDD VSS
xna m A inner VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as the gated step's
xnb inner EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as xna
xpa m A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as xna
xpb m EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as xna
xn Y m VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ smallest, drives one pass gate
xp Y m VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the nmos
.ends clkphase_gated_buffer

.subckt clkphase_mux2 A B Y S SB VDD VSS
xna A SB Y VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ small, three in series settle well inside the blanking
xpa A S Y VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as xna
xnb B S Y VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as xna
xpb B SB Y VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as xna
.ends clkphase_mux2

* eight to one, restored by two inverters
.subckt clkphase_mux8 T0 T1 T2 T3 T4 T5 T6 T7 Y S0 S0B S1 S1B S2 S2B VDD VSS
xa0 T0 T1 a0 S0 S0B VDD VSS clkphase_mux2
xa1 T2 T3 a1 S0 S0B VDD VSS clkphase_mux2
xa2 T4 T5 a2 S0 S0B VDD VSS clkphase_mux2
xa3 T6 T7 a3 S0 S0B VDD VSS clkphase_mux2
xb0 a0 a1 b0 S1 S1B VDD VSS clkphase_mux2
xb1 a2 a3 b1 S1 S1B VDD VSS clkphase_mux2
xc0 b0 b1 c0 S2 S2B VDD VSS clkphase_mux2
xn1 yb c0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ light load on the last pass gate
xp1 yb c0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the nmos
xn2 Y yb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ drives the next pass gates
xp2 Y yb VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.7 ps=3.7 $ twice the nmos
.ends clkphase_mux8

.subckt clkphase_inv A Y VDD VSS W=0.42
xn Y A VSS VSS sky130_fd_pr__nfet_01v8 w={W} l=0.15 ad={0.29*W} as={0.29*W} pd={2*W+0.58} ps={2*W+0.58} $ w from the instance, smallest by default
xp Y A VDD VDD sky130_fd_pr__pfet_01v8 w={2*W} l=0.15 ad={0.58*W} as={0.58*W} pd={4*W+0.58} ps={4*W+0.58} $ twice the nmos
.ends clkphase_inv

.subckt clkphase_nand2 A B Y VDD VSS
xna Y A mid VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ two in series, twice the inverter's
xnb mid B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as xna
xpa Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as the inverter's
xpb Y B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as xpa
.ends clkphase_nand2

.subckt clkphase CLK PH5 PH4 PH3 PH2 PH1 PH0 CLKS VDDD VSS

* input buffer, inverting as the tap buffers are
xin CLK t0in VDDD VSS clkphase_inv W=0.84

* coarse line, eight taps eight codes apart from the input buffer on, each tap buffered so that it sees one
* gate, not the pass gates behind it; the line holds no code, so a change of coarse tap while both taps are low
* leaves every edge in flight alone. code 0 passes no rc cell, so the line adds little delay there, and that
* little moves over the corners about as the filtered pulse's peak does
xc1 t0in c1 VDDD VSS clkphase_step RL=78
xc2 c1 c2 VDDD VSS clkphase_step RL=83
xc3 c2 c3 VDDD VSS clkphase_step RL=83
xc4 c3 c4 vhigh VSS clkphase_step RL=83
xc5 c4 c5 vhigh VSS clkphase_step RL=83
xc6 c5 c6 vhigh VSS clkphase_step RL=83
xc7 c6 c7 vhigh VSS clkphase_step RL=83
xcd c7 c7d vhigh VSS clkphase_inv
xb0 t0in c0b VDDD VSS clkphase_inv
xb1 c1 c1b VDDD VSS clkphase_inv
xb2 c2 c2b VDDD VSS clkphase_inv
xb3 c3 c3b VDDD VSS clkphase_inv
xb4 c4 c4b vhigh VSS clkphase_inv
xb5 c5 c5b vhigh VSS clkphase_inv
xb6 c6 c6b vhigh VSS clkphase_inv
xb7 c7 c7b vhigh VSS clkphase_inv

* the upper half of the line and its tap buffers run from code 24 on, eight codes before its first tap. the
* buffers share the header, because off, the cells' outputs float near mid-supply and would pass crossover current
xhead vhigh highb VDDD VDDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=33.16 ps=33.16 $ wide, so that the upper steps keep their length (step 55 to 56 within 6% of the others at tt, clkphase_sweep)
xhn1 highb PH5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ smallest, the header's gate moves only when the code crosses 24
xhn2 highb PH4 hstack VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as xhn1
xhn3 hstack PH3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as xhn1
xhp1 hpull PH5 VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as xhn1
xhp2 highb PH4 hpull VDDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as xhn1
xhp3 highb PH3 hpull VDDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as xhn1

xcm c0b c1b c2b c3b c4b c5b c6b c7b coarse s3 s3b s4 s4b s5 s5b VDDD VSS clkphase_mux8

* fine section, four, two and one codes, each a leg of two rc cells or a gate; under 2.5 ns long, so it is empty of rising edges when clks
* has just fallen, and its legs can switch then. the leg not chosen is gated off and sits low, and each stage
* is restored, so that the next one sees the same edge whichever leg ran
xf2a coarse s2 f2a VDDD VSS clkphase_gated_step RL=38.1
xf2b coarse s2b f2b VDDD VSS clkphase_gated_buffer
xf2 f2b f2a f2m s2 s2b VDDD VSS clkphase_mux2
xf2r f2m f2n VDDD VSS clkphase_inv
xf2d f2n f2 VDDD VSS clkphase_inv
xf1a f2 s1 f1a VDDD VSS clkphase_gated_step RL=15.6
xf1b f2 s1b f1b VDDD VSS clkphase_gated_buffer
xf1 f1b f1a f1m s1 s1b VDDD VSS clkphase_mux2
xf1r f1m f1n VDDD VSS clkphase_inv
xf1d f1n f1 VDDD VSS clkphase_inv
xf0a f1 s0 f0a VDDD VSS clkphase_gated_step RL=3.75
xf0b f1 s0b f0b VDDD VSS clkphase_gated_buffer
xf0 f0b f0a sel s0 s0b VDDD VSS clkphase_mux2

* selects
xs0 PH0 s0b VDDD VSS clkphase_inv
xs0d s0b s0 VDDD VSS clkphase_inv
xs1 PH1 s1b VDDD VSS clkphase_inv
xs1d s1b s1 VDDD VSS clkphase_inv
xs2 PH2 s2b VDDD VSS clkphase_inv
xs2d s2b s2 VDDD VSS clkphase_inv
xs3 PH3 s3b VDDD VSS clkphase_inv
xs3d s3b s3 VDDD VSS clkphase_inv
xs4 PH4 s4b VDDD VSS clkphase_inv
xs4d s4b s4 VDDD VSS clkphase_inv
xs5 PH5 s5b VDDD VSS clkphase_inv
xs5d s5b s5 VDDD VSS clkphase_inv

* blanking: after each falling edge the output is held low for about twelve codes of the line, so that a code
* changed up to 1.4 ns after the edge (up by two codes or down by four) settles before the output follows the line again
xbk1 sel keep clksn VDDD VSS clkphase_nand2
xbk2 clksn late keep VDDD VSS clkphase_nand2
xbd clksi late VDDD VSS clkphase_step RL=130

* output
xo1 clksn clksi VDDD VSS clkphase_inv W=0.84
xo2 clksi clksbo VDDD VSS clkphase_inv W=1.68
xo3 clksbo CLKS VDDD VSS clkphase_inv W=3.36
.ends clkphase
