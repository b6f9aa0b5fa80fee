* instances_two: one Nx=2 device missing, the Nx=1 devices listed first
.subckt instances_two C B E VSS
XQ1 C B E VSS npn13g2 nx=1
XQ2 C B E VSS npn13g2 nx=1
XQ3 C B E VSS npn13g2 nx=2
XQ4 C B E VSS npn13g2 nx=2
.ends instances_two
