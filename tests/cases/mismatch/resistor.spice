** small section with a resistor array, which has no mismatch switch here
.subckt log_lowpass VDD VSS ITUNE INP INN OUTP OUTN
xsx1p BX1P X1P VSS eplus_shift
xsx1n BX1N X1N VSS eplus_shift
XR1[0] X1P X1N rppd w=1e-6 l=10e-6 m=1
.ends

.subckt eplus_shift B U VSS
XQL[1] B B U VSS npn13G2 Nx=1
XQL[0] B B U VSS npn13G2 Nx=1
.ends
