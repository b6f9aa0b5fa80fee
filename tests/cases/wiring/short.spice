.subckt short A B
Cw0 A B
.ends short
