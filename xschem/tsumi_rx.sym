v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -150 -100 150 -100 {}
L 4 -150 260 150 260 {}
L 4 -150 -100 -150 260 {}
L 4 150 -100 150 260 {}
L 4 -170 -60 -150 -60 {}
L 4 -170 -20 -150 -20 {}
L 4 -170 20 -150 20 {}
L 4 -170 60 -150 60 {}
L 4 -170 100 -150 100 {}
L 4 -170 140 -150 140 {}
L 4 -170 180 -150 180 {}
L 4 -170 220 -150 220 {}
L 4 -170 260 -150 260 {}
L 4 150 -60 170 -60 {}
L 4 150 -20 170 -20 {}
L 4 -40 -120 -40 -100 {}
L 4 40 -120 40 -100 {}
L 4 0 260 0 280 {}
B 5 -172.5 -62.5 -167.5 -57.5 {name=RFIN dir=in}
B 5 -172.5 -22.5 -167.5 -17.5 {name=CLK dir=in}
B 5 -172.5 17.5 -167.5 22.5 {name=PH5 dir=in}
B 5 -172.5 57.5 -167.5 62.5 {name=PH4 dir=in}
B 5 -172.5 97.5 -167.5 102.5 {name=PH3 dir=in}
B 5 -172.5 137.5 -167.5 142.5 {name=PH2 dir=in}
B 5 -172.5 177.5 -167.5 182.5 {name=PH1 dir=in}
B 5 -172.5 217.5 -167.5 222.5 {name=PH0 dir=in}
B 5 -172.5 257.5 -167.5 262.5 {name=VTH dir=in}
B 5 167.5 -62.5 172.5 -57.5 {name=DOUT dir=out}
B 5 167.5 -22.5 172.5 -17.5 {name=CLKS dir=out}
B 5 -42.5 -122.5 -37.5 -117.5 {name=VDD dir=inout}
B 5 37.5 -122.5 42.5 -117.5 {name=VDDD dir=inout}
B 5 -2.5 277.5 2.5 282.5 {name=VSS dir=inout}
T {@symname} -60 85 0 0 0.3 0.3 {}
T {@name} 150 -125 0 0 0.25 0.25 {}
T {RFIN} -145 -68 0 0 0.2 0.2 {}
T {CLK} -145 -28 0 0 0.2 0.2 {}
T {PH5} -145 12 0 0 0.2 0.2 {}
T {PH4} -145 52 0 0 0.2 0.2 {}
T {PH3} -145 92 0 0 0.2 0.2 {}
T {PH2} -145 132 0 0 0.2 0.2 {}
T {PH1} -145 172 0 0 0.2 0.2 {}
T {PH0} -145 212 0 0 0.2 0.2 {}
T {VTH} -145 252 0 0 0.2 0.2 {}
T {DOUT} 145 -68 0 1 0.2 0.2 {}
T {CLKS} 145 -28 0 1 0.2 0.2 {}
T {VDD} -55 -95 0 0 0.2 0.2 {}
T {VDDD} 25 -95 0 0 0.2 0.2 {}
T {VSS} -12 240 0 0 0.2 0.2 {}
