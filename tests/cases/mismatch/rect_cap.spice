** small section whose C1 unit is not square
.subckt log_lowpass VDD VSS ITUNE INP INN OUTP OUTN
XC1P[1] X1P VSS cap_cmim w=8.0e-6 l=6.0e-6 m=1
XC1P[0] X1P VSS cap_cmim w=8.0e-6 l=6.0e-6 m=1
XC2P[0] X2P VSS cap_cmim w=8.0e-6 l=8.0e-6 m=1
XC2N[0] X2N VSS cap_cmim w=8.0e-6 l=8.0e-6 m=1
XC1N[1] X1N VSS cap_cmim w=8.0e-6 l=6.0e-6 m=1
XC1N[0] X1N VSS cap_cmim w=8.0e-6 l=6.0e-6 m=1
.ends
