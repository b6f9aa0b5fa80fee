.subckt wide A VSS
XC1 A VSS cap_cmim w=10e-6 l=10e-6 m=1
.ends
