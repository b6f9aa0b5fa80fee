* as hand.spice, capacitors in the other order
.subckt hand A B VSS
Cw2 B VSS 3.5fF
Cw1 A VSS 2f
Cw0 A B 1e-15
.ends hand
