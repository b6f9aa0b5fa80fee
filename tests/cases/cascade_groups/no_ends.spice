* cascade7 left open
.subckt cascade7 VDD VSS ITUNE INP INN OUTP OUTN
XQ[0] INP INP VSS VSS npn13G2 nx=1
