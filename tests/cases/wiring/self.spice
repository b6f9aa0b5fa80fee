.subckt self A B
Cw0 A A 1e-15
.ends self
