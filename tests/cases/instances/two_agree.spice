* instances_two: two Nx=1 and three Nx=2 devices, the last one continued
.subckt instances_two C B E VSS
XQ1 C B E VSS npn13g2 nx=1
XQ2 C B E VSS npn13g2 nx=1
XQ3 C B E VSS npn13g2 nx=2
XQ4 C B E VSS npn13g2 nx=2
XQ5 C B E VSS npn13g2
+ nx=2
C1 C VSS 2.5e-15
.ends instances_two
