.subckt squarer SQP SQN DET REF IBSQ VDD VSS

* gate bias
xrq IBSQ nb VSS sky130_fd_pr__res_high_po w=0.35 l=59 $ 0.59 v above the mirror gate puts det near 0.65 v at tt, headroom for the baseband input pair at ff_hot_low
xm0 nb nb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58 $ one tail unit at 10 ua
xrf IBSQ vgf VSS sky130_fd_pr__res_high_po w=0.35 l=200 $ filters bias noise before the replica gates
xcf VSS vgf VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=10 nf=2 ad=5.8 as=5.8 pd=20.6 ps=20.6 $ 1.7 pf mos cap, corner near 500 khz

* signal pair
xcp SQP gp sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ 1 pf, large against the gate; bottom plate on the gate, off the balun load
xcn SQN gn sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ matches xcp
xrp vgf gp VSS sky130_fd_pr__res_high_po w=0.35 l=200 $ 200 k keeps the gate noise below 1 mhz
xrn vgf gn VSS sky130_fd_pr__res_high_po w=0.35 l=200 $ 200 k keeps the gate noise below 1 mhz
xm1 VDD gp DET VSS sky130_fd_pr__nfet_01v8 w=36 l=0.15 nf=10 ad=10.44 as=10.44 pd=41.8 ps=41.8 $ near weak inversion at 50 ua, small gate load on the balun
xm2 VDD gn DET VSS sky130_fd_pr__nfet_01v8 w=36 l=0.15 nf=10 ad=10.44 as=10.44 pd=41.8 ps=41.8 $ matches xm1

* replica pair
xm3 VDD vgf REF VSS sky130_fd_pr__nfet_01v8 w=36 l=0.15 nf=10 ad=10.44 as=10.44 pd=41.8 ps=41.8 $ matches xm1
xm4 VDD vgf REF VSS sky130_fd_pr__nfet_01v8 w=36 l=0.15 nf=10 ad=10.44 as=10.44 pd=41.8 ps=41.8 $ matches xm1

* tails and rc nodes
xm5 DET nb VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=1 nf=10 ad=5.8 as=5.8 pd=25.8 ps=25.8 $ ten units, 100 ua ptat, strong inversion for low noise
xm6 REF nb VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=1 nf=10 ad=5.8 as=5.8 pd=25.8 ps=25.8 $ ten units, 100 ua ptat, strong inversion for low noise
xcd DET VSS sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ clp 0.45 pf, the bbamp input pair adds to it
xcr REF VSS sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ clp 0.45 pf, the bbamp input pair adds to it

.ends squarer
