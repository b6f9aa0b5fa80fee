.subckt first A B
Cw0 A B 1e-15
.ends first
.subckt second A B
Cw0 A B 1e-15
.ends second
