* instances_two: counts that agree, with one of the Nx=1 devices at m=2
.subckt instances_two C B E VSS
XQ1 C B E VSS npn13g2 nx=1 m=2
XQ2 C B E VSS npn13g2 nx=1
XQ3 C B E VSS npn13g2 nx=2
XQ4 C B E VSS npn13g2 nx=2
XQ5 C B E VSS npn13g2 nx=2
.ends instances_two
