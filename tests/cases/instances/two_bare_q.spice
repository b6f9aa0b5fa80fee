* instances_two: one device as a bare bipolar element instead of the kit's subcircuit
.subckt instances_two C B E VSS
Q1 C B E VSS npn13g2 area=1
XQ2 C B E VSS npn13g2 nx=1
XQ3 C B E VSS npn13g2 nx=2
XQ4 C B E VSS npn13g2 nx=2
XQ5 C B E VSS npn13g2 nx=2
.ends instances_two
