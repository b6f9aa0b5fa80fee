* instances_nested: the subcell's two units counted once
.subckt instances_nested C B E VSS
XQ1 C B E VSS npn13g2 nx=1
XQ2 C B E VSS npn13g2 nx=1
.ends instances_nested
