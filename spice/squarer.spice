.subckt squarer SQP SQN DET REF IBSQ SETTLEB VDD VSS

* gate bias
xrq IBSQ nb VSS sky130_fd_pr__res_high_po w=0.35 l=59 $ 0.59 v above the mirror gate puts det near 0.65 v at tt, headroom for the baseband input pair at ff_hot_low
xm0 nb nb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58 $ one tail unit at 10 ua
xrf IBSQ vgf VSS sky130_fd_pr__res_high_po w=0.35 l=200 $ filters bias noise before both gate networks
xcf VSS vgf VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=10 nf=2 ad=5.8 as=5.8 pd=20.6 ps=20.6 $ 1.7 pf mos cap, corner near 500 khz; ripple here is common to both pairs

* power-up window: the filter and the gate networks charge through these, not their 200 k, and settle together
xsf IBSQ SETTLEB vgf VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tens of kohm at 1.3 v, charges 1.7 pf in well under 1 us
xsp vgf SETTLEB gp VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ smallest drawn width, each femtofarad on gp costs gain
xsn vgf SETTLEB gn VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xsp
xsr vgf SETTLEB gr VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=4.58 $ twice xsp for the replica's 2 pf, so that each gate takes the same step when they open

* signal pair
xcp SQP gp sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ 1 pf, large against the gate; bottom plate on the gate, off the balun load
xcn SQN gn sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ matches xcp
xrp vgf gp VSS sky130_fd_pr__res_high_po w=0.35 l=200 $ 200 k keeps the gate noise below 1 mhz
xrn vgf gn VSS sky130_fd_pr__res_high_po w=0.35 l=200 $ 200 k keeps the gate noise below 1 mhz
xm1 VDD gp DET VSS sky130_fd_pr__nfet_01v8 w=36 l=0.15 nf=10 ad=10.44 as=10.44 pd=41.8 ps=41.8 $ near weak inversion at 50 ua, small gate load on the balun
xm2 VDD gn DET VSS sky130_fd_pr__nfet_01v8 w=36 l=0.15 nf=10 ad=10.44 as=10.44 pd=41.8 ps=41.8 $ matches xm1

* replica pair: its gate network copies that of the signal pair, coupled from vdd, where the balun loads hang,
* so supply ripple and the bias filter's settling reach det and ref alike; sqp and sqn carry no added load
xcr3 vlag gr sky130_fd_pr__cap_mim_m3_1 w=21.6 l=21.6 $ 0.93 pf; with xcr4 and xcx near the 2 pf of xcp and xcn, bottom plate on the gate as theirs
xcr4 vlag gr sky130_fd_pr__cap_mim_m3_1 w=21.6 l=21.6 $ matches xcr3
xrlag VDD vlag VSS sky130_fd_pr__res_high_po w=2.85 l=1.5 $ 310 ohm, delays gr by about the 60 ps that sqp lags vdd through the balun load
xcx VSS gr sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8 $ 0.19 pf; with the gates' own load gr takes about 0.91 of the vdd ripple, the share that reaches gp and gn through the balun at every corner; set on the extraction
xrr3 vgf gr VSS sky130_fd_pr__res_high_po w=0.35 l=200 $ with xrr4 the 100 k that two pairs of 200 k and 1 pf make, the same 200 ns as gp
xrr4 vgf gr VSS sky130_fd_pr__res_high_po w=0.35 l=200 $ matches xrr3
xm3 VDD gr REF VSS sky130_fd_pr__nfet_01v8 w=36 l=0.15 nf=10 ad=10.44 as=10.44 pd=41.8 ps=41.8 $ matches xm1
xm4 VDD gr REF VSS sky130_fd_pr__nfet_01v8 w=36 l=0.15 nf=10 ad=10.44 as=10.44 pd=41.8 ps=41.8 $ matches xm1

* tails and rc nodes
xm5 DET nb VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=1 nf=10 ad=5.8 as=5.8 pd=25.8 ps=25.8 $ ten units, 100 ua ptat, strong inversion for low noise
xm6 REF nb VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=1 nf=10 ad=5.8 as=5.8 pd=25.8 ps=25.8 $ ten units, 100 ua ptat, strong inversion for low noise
xcd DET VSS sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ clp 0.45 pf, the bbamp input pair adds to it
xcr REF VSS sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ matches xcd; a ref slower than det would turn a common step into signal

.ends squarer
