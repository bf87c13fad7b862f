* lumped on-chip coil, series loss for q = 10 at 61 GHz
.subckt coil a b l=100p
l1 a mid {l}
r1 mid b {2*3.14159265*61e9*l/10}
.ends coil
