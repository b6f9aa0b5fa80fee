* A cascade7 stand-in whose input resistor has lost its value
.subckt cascade7 VDD VSS ITUNE INP INN OUTP OUTN
RTUNE VDD ITUNE 1k
RINP INP VSS
RINN INN VSS 1k
GOUTP OUTP VSS INP VSS 1m
GOUTN OUTN VSS INN VSS 1m
.ends
