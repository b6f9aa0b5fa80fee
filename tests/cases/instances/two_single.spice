* instances_two: every device with m=1 written out
.subckt instances_two C B E VSS
XQ1 C B E VSS npn13G2 Nx=1 m=1
XQ2 C B E VSS npn13G2 Nx=1 m=1
XQ3 C B E VSS npn13G2 Nx=2 m=1
XQ4 C B E VSS npn13G2 Nx=2 m=1
XQ5 C B E VSS npn13G2 Nx=2 m=1
.ends instances_two
