* instances_array: three units placed as one array and one alone
.subckt instances_array C B E VSS
XQ1 C B E VSS npn13g2 nx=1
XQ2 C B E VSS npn13g2 nx=1
XQ3 C B E VSS npn13g2 nx=1
XQ4 C B E VSS npn13g2 nx=1
.ends instances_array
