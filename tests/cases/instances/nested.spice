* instances_nested: a subcell of two units placed twice
.subckt instances_nested C B E VSS
XQ1 C B E VSS npn13g2 nx=1
XQ2 C B E VSS npn13g2 nx=1
XQ3 C B E VSS npn13g2 nx=1
XQ4 C B E VSS npn13g2 nx=1
.ends instances_nested
