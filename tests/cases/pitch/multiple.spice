.subckt multiple C B E VSS
XQ1 C B E VSS npn13G2 Nx=1 m=2
.ends
