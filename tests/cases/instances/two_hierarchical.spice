* instances_two: the Nx=2 devices in a subcircuit of their own
.subckt nx2_group C B E VSS
XQ3 C B E VSS npn13g2 nx=2
XQ4 C B E VSS npn13g2 nx=2
XQ5 C B E VSS npn13g2 nx=2
.ends nx2_group
.subckt instances_two C B E VSS
XQ1 C B E VSS npn13g2 nx=1
XQ2 C B E VSS npn13g2 nx=1
XG C B E VSS nx2_group
.ends instances_two
