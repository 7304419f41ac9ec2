.subckt coil a b l=1n
l1 a mid {l}
r1 mid b {2*3.14159265*4e9*l/8}
.ends coil
