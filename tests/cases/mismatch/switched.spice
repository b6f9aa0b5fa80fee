** small section whose X1 level shift already sets mm_ok
.subckt log_lowpass VDD VSS ITUNE INP INN OUTP OUTN
xsx1p BX1P X1P VSS eplus_shift
xsx1n BX1N X1N VSS eplus_shift
.ends

.subckt eplus_shift B U VSS
XQL[1] B B U VSS npn13G2 Nx=1 mm_ok=1
XQL[0] B B U VSS npn13G2 Nx=1 mm_ok=1
.ends
