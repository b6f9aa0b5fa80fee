* another cell's subcircuit
.subckt instances_other C B E VSS
XQ1 C B E VSS npn13g2 nx=1
.ends instances_other
