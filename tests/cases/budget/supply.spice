* Two-unit ITUNE diode, a four-unit source (2 I_TUNE) into a four-unit level shift, a two-unit E+ group on VDD
* reading it (1 I_TUNE), one output group on OUTP
.subckt cascade7 VDD VSS ITUNE INP INN OUTP OUTN
xbias ITUNE B VDD VSS bias
xlow B X VDD VSS cell
xoutp X OUTP VSS out
.ends
.subckt bias ITUNE B VDD VSS
XMPT[1] ITUNE ITUNE VDD VDD sg13_hv_pmos w=40u l=1u ng=4 m=1
XMPT[0] ITUNE ITUNE VDD VDD sg13_hv_pmos w=40u l=1u ng=4 m=1
XMPB[3] B ITUNE VDD VDD sg13_hv_pmos w=40u l=1u ng=4 m=1
XMPB[2] B ITUNE VDD VDD sg13_hv_pmos w=40u l=1u ng=4 m=1
XMPB[1] B ITUNE VDD VDD sg13_hv_pmos w=40u l=1u ng=4 m=1
XMPB[0] B ITUNE VDD VDD sg13_hv_pmos w=40u l=1u ng=4 m=1
.ends
.subckt cell B X VDD VSS
XQL[3] B B X VSS npn13G2 Nx=1
XQL[2] B B X VSS npn13G2 Nx=1
XQL[1] B B X VSS npn13G2 Nx=1
XQL[0] B B X VSS npn13G2 Nx=1
XQE[1] VDD B X VSS npn13G2 Nx=1
XQE[0] VDD B X VSS npn13G2 Nx=1
XK X X VSS VSS sg13_hv_nmos w=30u l=4u ng=2 m=1
.ends
.subckt out X OUT VSS
XQO OUT X VSS VSS npn13G2 Nx=4
.ends
