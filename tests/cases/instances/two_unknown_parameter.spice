* instances_two: a parameter that the kit's npn13G2 does not have
.subckt instances_two C B E VSS
XQ1 C B E VSS npn13g2 nx=1 area=2
XQ2 C B E VSS npn13g2 nx=1
XQ3 C B E VSS npn13g2 nx=2
XQ4 C B E VSS npn13g2 nx=2
XQ5 C B E VSS npn13g2 nx=2
.ends instances_two
