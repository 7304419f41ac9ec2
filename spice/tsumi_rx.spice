.include lna.spice
.include squarer.spice
.include bbamp.spice
.include comparator.spice
.include bias.spice
.include clkphase.spice

.subckt tsumi_rx RFIN CLK PH5 PH4 PH3 PH2 PH1 PH0 VTH DOUT CLKS VDD VDDD VSS

xlna RFIN sqp sqn iblna ibbal settle settleb VDD VSS lna
xsq sqp sqn det ref ibsq settleb VDD VSS squarer
xbb det ref bbp bbn ibbb VDD VSS bbamp
xcmp bbp bbn VTH CLKS DOUT VDDD VSS comparator
xph CLK PH5 PH4 PH3 PH2 PH1 PH0 CLKS VDDD VSS clkphase
xbias iblna ibbal ibsq ibbb settle settleb VDD VSS bias

* analog decoupling, 105 pf; half of it behind 4 ohm damps the bond wire's resonance with the rest and takes no dc
xdvdd1 VSS VDD VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=10 nf=10 ad=29 as=29 pd=120 ps=120 $ 7.9 pf each; the model gives a mos cap no channel resistance, so xrdamp damps the wire
xdvdd2 VSS VDD VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=10 nf=10 ad=29 as=29 pd=120 ps=120
xdvdd3 VSS VDD VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=10 nf=10 ad=29 as=29 pd=120 ps=120
xdvdd4 VSS VDD VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=10 nf=10 ad=29 as=29 pd=120 ps=120
xdvdd5 VSS VDD VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=10 nf=10 ad=29 as=29 pd=120 ps=120
xdvdd6 VSS VDD VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=10 nf=10 ad=29 as=29 pd=120 ps=120
xrdamp VDD vdamp sky130_fd_pr__res_generic_po w=12 l=1 $ 4.0 ohm at 48 ohm per square
xdvdd7 VSS vdamp VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=10 nf=10 ad=29 as=29 pd=120 ps=120
xdvdd8 VSS vdamp VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=10 nf=10 ad=29 as=29 pd=120 ps=120
xdvdd9 VSS vdamp VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=10 nf=10 ad=29 as=29 pd=120 ps=120
xdvdd10 VSS vdamp VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=10 nf=10 ad=29 as=29 pd=120 ps=120
xdvdd11 VSS vdamp VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=10 nf=10 ad=29 as=29 pd=120 ps=120
xdvdd12 VSS vdamp VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=10 nf=10 ad=29 as=29 pd=120 ps=120
xcvdd1 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pf each, low esr above the mos decap corner
xcvdd2 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* digital decoupling, 24 pf
xdvddd1 VSS VDDD VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=10 nf=10 ad=29 as=29 pd=120 ps=120 $ as on vdd, 7.9 pf each
xdvddd2 VSS VDDD VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=10 nf=10 ad=29 as=29 pd=120 ps=120
xdvddd3 VSS VDDD VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=10 nf=10 ad=29 as=29 pd=120 ps=120
.ends tsumi_rx
