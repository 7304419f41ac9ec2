.subckt comparator BBP BBN VTH CLK DOUT VDDD VSS

* input coupling
xcp INP BBP sky130_fd_pr__cap_mim_m3_1 w=39.0 l=39.0 $ about 3 pf against the pair's gate
xcn INN BBN sky130_fd_pr__cap_mim_m3_1 w=39.0 l=39.0 $ matches xcp
xrp INP VSS VSS sky130_fd_pr__res_high_po w=0.69 l=34.13 $ about 16 kohm, 50 ns with xcp
xrn INN VTH VSS sky130_fd_pr__res_high_po w=0.69 l=34.13 $ matches xrp

* clock buffer
xmc3n clkn CLK VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ turns the tail on within about 60 ps at ss
xmc3p clkn CLK VDDD VDDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ twice the nmos

* strongarm
xmt tail clkn VDDD VDDD sky130_fd_pr__pfet_01v8 w=40.0 l=0.15 nf=4 ad=11.6 as=11.6 pd=80.16 ps=80.16 $ evaluates while clk is high, keeps the tail near vddd under the wide pair
xmip xp INP tail VDDD sky130_fd_pr__pfet_01v8 w=120.0 l=0.25 nf=20 ad=34.8 as=34.8 pd=251.6 ps=251.6 $ 30 um2 for the offset, short and wide so the drains slew within 200 ps at ss
xmin xn INN tail VDDD sky130_fd_pr__pfet_01v8 w=120.0 l=0.25 nf=20 ad=34.8 as=34.8 pd=251.6 ps=251.6 $ matches xmip
xmlp outp outn xp VDDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16 $ 2.4 um2 for the offset at minimum l; longer l was worse
xmln outn outp xn VDDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16 $ matches xmlp
xmnp outp outn VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low vt joins the regeneration earlier
xmnn outn outp VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xmnp
xmr1 outp clkn VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ clears outp within the low half cycle
xmr2 outn clkn VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ matches xmr1
xmr3 xp clkn VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ clears the pair's drains so no decision carries over
xmr4 xn clkn VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ matches xmr3

* nor latch, outn sets
xms1p sa outn VDDD VDDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ two in series, wide for the slow q to qb path
xms2p qb q sa VDDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ two in series, wide for the slow q to qb path
xms1n qb outn VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ trips well above the strongarm's common-mode bump
xms2n qb q VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xms1n
xmr1p ra outp VDDD VDDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matches xms1p
xmr2p q qb ra VDDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matches xms2p
xmr1n q outp VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xms1n
xmr2n q qb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xms1n

* output driver
xmon DOUT qb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 60 ps into 10 ff at ss
xmop DOUT qb VDDD VDDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ twice the nmos
xmdn qd q VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ loads q like the driver loads qb
xmdp qd q VDDD VDDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ matches xmop

* wire estimate
cwip INP VSS 5f $ wire estimate
cwin INN VSS 5f $ wire estimate
cwop outp VSS 2f $ wire estimate
cwon outn VSS 2f $ wire estimate
cwck clkn VSS 5f $ wire estimate

.ends comparator
