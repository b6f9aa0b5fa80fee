* two nets and ground, values worked by hand in tests/wiring.test
.subckt hand A B VSS
X0 A B VSS VSS npn13g2 nx=1
Cw0 A B 1e-15
Cw1 A VSS 2f
Cw2 B VSS 3.5fF
.ends hand
