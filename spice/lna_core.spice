.subckt lna_core GIN SRC LOUT SQP SQN IBLNA IBBAL SETTLE SETTLEB VDD VSS

* input stage
xcin GIN gate sky130_fd_pr__cap_mim_m3_1 w=40 l=40 $ 3.2 pf dc block, large against cgs of m1
xrbias IBLNA gate VSS sky130_fd_pr__res_high_po w=0.35 l=20 $ about 20 kohm, keeps the bias branch off the input
xm1 drain1 gate SRC VSS sky130_fd_pr__nfet_01v8 w=279 l=0.15 nf=90 ad=80.91 as=80.91 pd=331.2 ps=331.2 $ cgs for lg near 5 nh, fingers as wide as those of m3
xm2 LOUT VDD drain1 VSS sky130_fd_pr__nfet_01v8 w=140 l=0.15 nf=40 ad=40.6 as=40.6 pd=163.2 ps=163.2 $ half of m1 to keep lout light, gate at vdd leaves m1 0.9 v
xm3 IBLNA IBLNA VSS VSS sky130_fd_pr__nfet_01v8 w=12.4 l=0.15 nf=4 ad=3.6 as=3.6 pd=14.72 ps=14.72 $ four fingers of m1 for matching, 70 ua sets about 1.8 ma

* load de-q
xrdq VDD LOUT VSS sky130_fd_pr__res_high_po w=1.41 l=2.05 $ about 740 ohm, with the loss of ld a 500 ohm tank that sets the stage gain and holds mu above 1

* balun
* the tail mirror is filtered, because its noise is common mode at sqp and sqn and the signal pair of the squarer passes it to det
xcbal LOUT balgate sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pf against about 30 ff at the balun gate
xrbal VDD balgate VSS sky130_fd_pr__res_high_po w=0.35 l=20 $ gate dc at vdd, same as the reference gate
xm4 SQP balgate tail VSS sky130_fd_pr__nfet_01v8 w=44.4 l=0.15 nf=6 ad=12.88 as=12.88 pd=47.88 ps=47.88 $ moderate inversion at 0.6 ma, keeps its gm at ff_hot_low
xm5 SQN VDD tail VSS sky130_fd_pr__nfet_01v8 w=44.4 l=0.15 nf=6 ad=12.88 as=12.88 pd=47.88 ps=47.88 $ matches m4
xrlp VDD SQP VSS sky130_fd_pr__res_high_po w=1.41 l=1.86 $ about 700 ohm, above the band gm over the load cap sets the gain
xrln VDD SQN VSS sky130_fd_pr__res_high_po w=1.41 l=1.86 $ matches xrlp
xm6 tail tailgate VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=0.5 nf=25 ad=29 as=29 pd=114.5 ps=114.5 $ 25 times m7 for the 1.25 ma tail
xm7 IBBAL IBBAL VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=4.58 ps=4.58 $ one finger of m6
xrtf IBBAL tailgate VSS sky130_fd_pr__res_high_po w=0.35 l=200 $ about 200 kohm
xctf VSS tailgate VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=10 nf=2 ad=5.8 as=5.8 pd=20.6 ps=20.6 $ 1.7 pf, with xrtf a 500 khz corner
xstf IBBAL SETTLE tailgate VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74 $ charges xctf in the power-up window; low vt and wide, as its source sits near 0.9 v at ss_cold
xstd tailgate SETTLEB tailgate VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=4.58 $ half of xstf on the opposite edge takes back the charge that xstf leaves on xctf

.ends lna_core
