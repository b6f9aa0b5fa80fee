* two Nx = 1 units and one Nx = 2 unit
.subckt hbt C B E VSS
XQ[1] C B E VSS npn13G2 Nx=1
XQ[0] C B E VSS npn13G2 Nx=1
XQ2 C B E VSS npn13G2 Nx=2
.ends
