* a subcircuit cut off before its end
.subckt cut A B
Cw0 A B 1e-15
