* quad_nx1_u2: A to D with two units each and two dummies
.subckt quad_nx1_u2 CA BA EA CB BB EB CC BC EC CD BD ED VSS
XA1 CA BA EA VSS npn13g2 nx=1
XA2 CA BA EA VSS npn13g2 nx=1
XB1 CB BB EB VSS npn13g2 nx=1
XB2 CB BB EB VSS npn13g2 nx=1
XC1 CC BC EC VSS npn13g2 nx=1
XC2 CC BC EC VSS npn13g2 nx=1
XD1 CD BD ED VSS npn13g2 nx=1
XD2 CD BD ED VSS npn13g2 nx=1
XDUMMY1 VSS VSS VSS VSS npn13g2 nx=1
XDUMMY2 VSS VSS VSS VSS npn13g2 nx=1
Cw0 CA VSS 1.2e-15
.ends quad_nx1_u2
