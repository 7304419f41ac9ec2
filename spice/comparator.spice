.subckt comparator BBP BBN VTH CLK DOUT VDDD VSS

* input coupling
xcp INP BBP sky130_fd_pr__cap_mim_m3_1 w=39.0 l=39.0 $ about 3 pf against the pair's 0.1 pf
xcn INN BBN sky130_fd_pr__cap_mim_m3_1 w=39.0 l=39.0 $ matches xcp
xrp INP VSS VSS sky130_fd_pr__res_high_po w=1 l=50.0 $ about 16 kohm, 50 ns with xcp
xrn INN VTH VSS sky130_fd_pr__res_high_po w=1 l=50.0 $ matches xrp

* clock buffer
xmc3n clkn CLK VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ one stage, so the tail turns on about 50 ps after clk
xmc3p clkn CLK VDDD VDDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16 $ twice the nmos

* strongarm
xmt tail clkn VDDD VDDD sky130_fd_pr__pfet_01v8 w=24.0 l=0.15 nf=2 ad=6.96 as=6.96 pd=49.16 ps=49.16 $ evaluates while clk is high, sized for delay
xmip xp INP tail VDDD sky130_fd_pr__pfet_01v8 w=40.0 l=1.0 nf=8 ad=11.6 as=11.6 pd=84.64 ps=84.64 $ 40 um2 for an offset sigma near 1.9 mv
xmin xn INN tail VDDD sky130_fd_pr__pfet_01v8 w=40.0 l=1.0 nf=8 ad=11.6 as=11.6 pd=84.64 ps=84.64 $ matches xmip
xmlp outp outn xp VDDD sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ minimum l for regeneration speed
xmln outn outp xn VDDD sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xmlp
xmnp outp outn VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half of xmlp, balances the rising output
xmnn outn outp VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xmnp
xmr1 outp clkn VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, clears outp within the low half cycle
xmr2 outn clkn VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xmr1
xmr3 xp clkn VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clears the pair's drains so no decision carries over
xmr4 xn clkn VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xmr3

* nor latch, outn sets
xms1p sa outn VDDD VDDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small, the latch only copies the decision
xms2p qb q sa VDDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small, the latch only copies the decision
xms1n qb outn VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small, the latch only copies the decision
xms2n qb q VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small, the latch only copies the decision
xmr1p ra outp VDDD VDDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small, the latch only copies the decision
xmr2p q qb ra VDDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small, the latch only copies the decision
xmr1n q outp VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small, the latch only copies the decision
xmr2n q qb VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small, the latch only copies the decision

* output driver
xmon DOUT qb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives a few ff and one cmos input
xmop DOUT qb VDDD VDDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nmos
xmdn qd q VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ loads q like DOUT's driver loads qb
xmdp qd q VDDD VDDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xmop

* wire estimate
cwip INP VSS 5f $ wire estimate
cwin INN VSS 5f $ wire estimate
cwop outp VSS 2f $ wire estimate
cwon outn VSS 2f $ wire estimate
cwck clkn VSS 5f $ wire estimate

.ends comparator
