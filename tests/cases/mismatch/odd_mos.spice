** small section with a PMOS source of three units, which cannot be halved
.subckt log_lowpass VDD VSS ITUNE INP INN OUTP OUTN
xbias ITUNE INP INN X1P X1N X2P X2N BINP BINN BX1P BX1N BX2P BX2N VDD VSS log_lowpass_bias
xsinp BINP INP VSS eplus_shift
xsinn BINN INN VSS eplus_shift
xsx1p BX1P X1P VSS eplus_shift
xsx1n BX1N X1N VSS eplus_shift
xsx2p BX2P X2P VSS eplus_shift
xsx2n BX2N X2N VSS eplus_shift
xi1 BINP BINN BX2P BX2N X1P X1N VDD VSS integrator
xi2 BX1P BX1N BX2P BX2N X2P X2N VDD VSS integrator
.ends

.subckt log_lowpass_bias ITUNE INP INN X1P X1N X2P X2N BINP BINN BX1P BX1N BX2P BX2N VDD VSS
XMPBX1P[2] BX1P ITUNE VDD VDD sg13_hv_pmos w=40u l=2u ng=4 m=1
XMPBX1P[1] BX1P ITUNE VDD VDD sg13_hv_pmos w=40u l=2u ng=4 m=1
XMPBX1P[0] BX1P ITUNE VDD VDD sg13_hv_pmos w=40u l=2u ng=4 m=1
XQLR[1] BR BR UR VSS npn13G2 Nx=1
XQLR[0] BR BR UR VSS npn13G2 Nx=1
.ends

.subckt eplus_shift B U VSS
XQL[1] B B U VSS npn13G2 Nx=1
XQL[0] B B U VSS npn13G2 Nx=1
.ends

.subckt integrator BAP BAN BFP BFN XP XN VDD VSS
XQEAP[1] VDD BAP XP VSS npn13G2 Nx=1
XQEAP[0] VDD BAP XP VSS npn13G2 Nx=1
XQEFP[1] VDD BFN XP VSS npn13G2 Nx=1
XQEFP[0] VDD BFN XP VSS npn13G2 Nx=1
XQEAN[1] VDD BAN XN VSS npn13G2 Nx=1
XQEAN[0] VDD BAN XN VSS npn13G2 Nx=1
XQEFN[1] VDD BFP XN VSS npn13G2 Nx=1
XQEFN[0] VDD BFP XN VSS npn13G2 Nx=1
XQPA[1] XP XN VSS VSS npn13G2 Nx=4
XQPA[0] XP XN VSS VSS npn13G2 Nx=4
.ends
