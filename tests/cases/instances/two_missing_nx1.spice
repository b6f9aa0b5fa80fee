* instances_two: one Nx=1 device missing, the Nx=2 devices listed first
.subckt instances_two C B E VSS
XQ3 C B E VSS npn13g2 nx=2
XQ4 C B E VSS npn13g2 nx=2
XQ5 C B E VSS npn13g2 nx=2
XQ1 C B E VSS npn13g2 nx=1
.ends instances_two
