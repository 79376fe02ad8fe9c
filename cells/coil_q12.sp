* Lumped coil, Q = 12 at 2.44 GHz
.subckt coil_q12 a b l=5n
L1 a middle {l}
R1 middle b {2*3.14159265*2.44e9*l/12}
.ends coil_q12
