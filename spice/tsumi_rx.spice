.include lna.spice
.include squarer.spice
.include bbamp.spice
.include comparator.spice
.include bias.spice

.subckt tsumi_rx RFIN CLK VTH DOUT VDD VDDD VSS
xlna RFIN sqp sqn iblna ibbal VDD VSS lna
xsq sqp sqn det ref ibsq VDD VSS squarer
xbb det ref bbp bbn ibbb VDD VSS bbamp
xcmp bbp bbn VTH CLK DOUT VDDD VSS comparator
xbias iblna ibbal ibsq ibbb VDD VSS bias

* analog decoupling, 105 pf
xdvdd1 VSS VDD VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=10 nf=10 ad=29 as=29 pd=120 ps=120 $ 7.9 pf each, l for esr that damps the bond wire
xdvdd2 VSS VDD VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=10 nf=10 ad=29 as=29 pd=120 ps=120
xdvdd3 VSS VDD VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=10 nf=10 ad=29 as=29 pd=120 ps=120
xdvdd4 VSS VDD VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=10 nf=10 ad=29 as=29 pd=120 ps=120
xdvdd5 VSS VDD VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=10 nf=10 ad=29 as=29 pd=120 ps=120
xdvdd6 VSS VDD VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=10 nf=10 ad=29 as=29 pd=120 ps=120
xdvdd7 VSS VDD VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=10 nf=10 ad=29 as=29 pd=120 ps=120
xdvdd8 VSS VDD VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=10 nf=10 ad=29 as=29 pd=120 ps=120
xdvdd9 VSS VDD VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=10 nf=10 ad=29 as=29 pd=120 ps=120
xdvdd10 VSS VDD VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=10 nf=10 ad=29 as=29 pd=120 ps=120
xdvdd11 VSS VDD VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=10 nf=10 ad=29 as=29 pd=120 ps=120
xdvdd12 VSS VDD VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=10 nf=10 ad=29 as=29 pd=120 ps=120
xcvdd1 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pf each, low esr above the mos decap corner
xcvdd2 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* digital decoupling, 24 pf
xdvddd1 VSS VDDD VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=10 nf=10 ad=29 as=29 pd=120 ps=120 $ as on vdd, 7.9 pf each
xdvddd2 VSS VDDD VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=10 nf=10 ad=29 as=29 pd=120 ps=120
xdvddd3 VSS VDDD VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=10 nf=10 ad=29 as=29 pd=120 ps=120
.ends tsumi_rx
