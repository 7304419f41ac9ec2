.subckt bbamp DET REF BBP BBN IBBB VDD VSS

* tail mirror
xp0 IBBB IBBB VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=2.9 as=2.9 pd=11.16 ps=11.16 $ one tail unit at 20 ua
xp5 t1 IBBB VDD VDD sky130_fd_pr__pfet_01v8 w=150 l=0.5 nf=30 ad=43.5 as=43.5 pd=167.4 ps=167.4 $ fifteen units, 300 ua
xp6 t2 IBBB VDD VDD sky130_fd_pr__pfet_01v8 w=150 l=0.5 nf=30 ad=43.5 as=43.5 pd=167.4 ps=167.4 $ fifteen units, 300 ua

* first stage
xp1 x1n DET t1 t1 sky130_fd_pr__pfet_01v8_lvt w=160 l=0.5 nf=32 ad=46.4 as=46.4 pd=178.56 ps=178.56 $ low vt for headroom, l=0.5 for output resistance
xp2 x1p REF t1 t1 sky130_fd_pr__pfet_01v8_lvt w=160 l=0.5 nf=32 ad=46.4 as=46.4 pd=178.56 ps=178.56 $ low vt for headroom, l=0.5 for output resistance
xr1 x1n VSS VSS sky130_fd_pr__res_high_po w=0.69 l=9.3 $ 4.8 k, x1 near 0.6 v leaves the second pair its vds at ff_hot_low
xr2 x1p VSS VSS sky130_fd_pr__res_high_po w=0.69 l=9.3 $ 4.8 k, x1 near 0.6 v leaves the second pair its vds at ff_hot_low

* second stage
xp3 BBN x1p t2 t2 sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=12 ad=17.4 as=17.4 pd=66.96 ps=66.96 $ short and narrow to keep the first pole near 400 mhz
xp4 BBP x1n t2 t2 sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=12 ad=17.4 as=17.4 pd=66.96 ps=66.96 $ short and narrow to keep the first pole near 400 mhz
xr3 BBN VSS VSS sky130_fd_pr__res_high_po w=0.69 l=7.95 $ 4.2 k, pole near 400 mhz with the comparator load
xr4 BBP VSS VSS sky130_fd_pr__res_high_po w=0.69 l=7.95 $ 4.2 k, pole near 400 mhz with the comparator load

* cross-coupled caps cancel the miller load of xp3 and xp4 on the first stage
xcn1 x1n BBN sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9 $ 30 ff, about twice cgd; more peaks at ss_cold
xcn2 x1p BBP sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9 $ 30 ff, about twice cgd; more peaks at ss_cold

cw1 x1n VSS 10f $ wire estimate
cw2 x1p VSS 10f $ wire estimate
cw3 BBP VSS 15f $ wire estimate
cw4 BBN VSS 15f $ wire estimate

.ends bbamp
