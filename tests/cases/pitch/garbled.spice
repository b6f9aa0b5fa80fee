.subckt garbled C B E VSS
XQ1 C B E VSS npn13G2 Nx=two
.ends
