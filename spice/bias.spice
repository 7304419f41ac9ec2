.subckt bias IBLNA IBBAL IBSQ IBBB SETTLE SETTLEB VDD VSS

* constant-gm core
xmn1 nbg nbg VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ strong inversion, about 0.35 v overdrive at 10 ua
xmn2 pbg nbg rtop VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ four times mn1, so gm1 = 1/r
xr1 rtop VSS VSS sky130_fd_pr__res_high_po w=0.69 l=39.65 $ sets 10 ua
xmp1 nbg pbg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16 $ lvt and wide, keeps mn2 saturated at ss_cold
xmp2 pbg pbg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16 $ matches mp1

* ptat core
xmn3 nbgp nbgp VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32 $ weak inversion at 5 ua
xmn4 pbgp nbgp rptat VSS sky130_fd_pr__nfet_01v8 w=320 l=1 nf=32 ad=92.8 as=92.8 pd=658.56 ps=658.56 $ eight times mn3, n ut ln(8) across r2
xr2 rptat VSS VSS sky130_fd_pr__res_high_po w=0.69 l=31.38 $ sets 5 ua
xmp3 nbgp pbgp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16 $ as wide as mp1 at half the current, low vdsat for the ptat outputs
xmp4 pbgp pbgp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16 $ matches mp3

* start-up
xms1 st VSS stpull VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak pull-up, well under 1 ua
xms2 stpull VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ stacked with ms1
xms3 st nbg VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ sinks far more than the pull-up once the loop runs
xms4 pbg st VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls pbg low while st is high
xms5 stp VSS stpullp VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak pull-up, well under 1 ua
xms6 stpullp VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ stacked with ms5
xms7 stp nbgp VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32 $ mirrors mn3, several ua once the loop runs
xms8 pbgp stp VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls pbgp low while stp is high

* outputs
xmp5 IBLNA pbg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=140 l=2 nf=14 ad=40.6 as=40.6 pd=288.12 ps=288.12 $ seven times mp2 for 70 ua, about 1.8 ma in m1 at tt
xmp6 IBBAL pbgp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=200 l=2 nf=20 ad=58 as=58 pd=411.6 ps=411.6 $ ten times mp4 for 50 ua ptat, whose 1/r holds the capacitively loaded balun better than constant gm
xmp7 IBSQ pbgp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32 $ twice mp4 for 10 ua
xmp8 nsink pbgp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=2 nf=8 ad=23.2 as=23.2 pd=164.64 ps=164.64 $ four times mp4 for 20 ua ptat, less load drop in the baseband at low resistance
xmn6 nsink nsink VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ low overdrive so that ibbb can sit near 0.3 v
xmn5 IBBB nsink VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ matches mn6

* power-up window
* settle is high from power-up until tw, charged from vdd through the poly and held at vss while st or stp is high,
* reaches the first inverter's threshold, about 1 us after a 1 us ramp at tt and later where the poly is high. xmwf then
* snaps tw to vdd, so that the edges are sharp and the switches behind them split their charge evenly. a 5 us ramp
* closes it before the loops run (datasheet, power-up)
xrt VDD tw VSS sky130_fd_pr__res_xhigh_po w=0.35 l=300 $ 2.2 mohm
xct tw VSS sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ 1 pf
xmwh1 tw st VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds the window open while st is high
xmwh2 tw stp VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ matches xmwh1, on the ptat loop's start-up node
xmw1p w1 tw VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long, so the slow rise of tw draws little crossover current
xmw1n w1 tw VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ matches xmw1p, threshold near half the supply
xmwf tw w1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ once w1 falls, pulls tw to vdd against the poly alone, which snaps the edge
xmw2p w2 w1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ twice the nmos, a symmetric threshold
xmw2n w2 w1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum width beside xmw2p
xmw3p SETTLE w2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the lna core's two switches within a nanosecond
xmw3n SETTLE w2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half of xmw3p
xmw4p SETTLEB SETTLE VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the squarer's four switches and the dummy within a nanosecond
xmw4n SETTLEB SETTLE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half of xmw4p

.ends bias
