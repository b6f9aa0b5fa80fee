.subckt garbled A B
Cw0 A B 1e-15x
.ends garbled
