* two cells below cascade7, each placed twice
.subckt shift B U VSS
XQL[1] B B U VSS npn13G2 nx=1
XQL[0] B B U VSS npn13G2 nx=1
.ends shift

.subckt stage A B VDD VSS
xs A B VSS shift
XMP[0] A B VDD VDD sg13_hv_pmos w=40u l=1u ng=4 m=1
.ends stage

.subckt cascade7 VDD VSS ITUNE INP INN OUTP OUTN
xone INP OUTP VDD VSS stage
xtwo INN OUTN VDD VSS stage
XC[0] OUTP VSS cap_cmim w=8.2e-6 l=8.2e-6 m=1
.ends cascade7
