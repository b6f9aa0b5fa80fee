* instances_two: wiring only
.subckt instances_two C B E VSS
C1 C VSS 2.5e-15
C2 B E 1.1e-15
.ends instances_two
