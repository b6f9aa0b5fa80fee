* Ideal linear cascade of the seventh-order prototype at fc = 10 MHz, with the cascade's ports
.subckt cascade7 VDD VSS ITUNE INP INN OUTP OUTN

* Every integrator is 1 mS into a capacitor, so a section's natural frequency is set by its
* capacitors alone. The normalised poles and Q are study/prototype.py's, to eight digits.
.param fc=10meg gm=1m wc={6.283185307179586*fc}
.param fpole=0.86149469
.param flow=1.1475344 qlow=0.68099123
.param fmiddle=1.7177874 qmiddle=1.1142195
.param fhigh=2.3174948 qhigh=2.0232860

* tuning current across 1 kOhm
RTUNE VDD ITUNE 1k

* input currents to volts
RINP INP VSS 1k
RINN INN VSS 1k

* Each half is a single-ended copy of the whole filter, controlled against VSS, so every node
* has a DC path and the difference of the halves is the prototype.

* real pole
GPP VSS pxp INP VSS {gm}
RPP pxp VSS {1/gm}
CPP pxp VSS {gm/(wc*fpole)}
GPN VSS pxn INN VSS {gm}
RPN pxn VSS {1/gm}
CPN pxn VSS {gm/(wc*fpole)}

* low section
GL1P VSS lx1p pxp VSS {gm}
GL1FP lx1p VSS lx2p VSS {gm}
CL1P lx1p VSS {gm/(wc*flow*qlow)}
GL2P VSS lx2p lx1p VSS {gm}
RL2P lx2p VSS {1/gm}
CL2P lx2p VSS {gm*qlow/(wc*flow)}
GL1N VSS lx1n pxn VSS {gm}
GL1FN lx1n VSS lx2n VSS {gm}
CL1N lx1n VSS {gm/(wc*flow*qlow)}
GL2N VSS lx2n lx1n VSS {gm}
RL2N lx2n VSS {1/gm}
CL2N lx2n VSS {gm*qlow/(wc*flow)}

* middle section
GM1P VSS mx1p lx2p VSS {gm}
GM1FP mx1p VSS mx2p VSS {gm}
CM1P mx1p VSS {gm/(wc*fmiddle*qmiddle)}
GM2P VSS mx2p mx1p VSS {gm}
RM2P mx2p VSS {1/gm}
CM2P mx2p VSS {gm*qmiddle/(wc*fmiddle)}
GM1N VSS mx1n lx2n VSS {gm}
GM1FN mx1n VSS mx2n VSS {gm}
CM1N mx1n VSS {gm/(wc*fmiddle*qmiddle)}
GM2N VSS mx2n mx1n VSS {gm}
RM2N mx2n VSS {1/gm}
CM2N mx2n VSS {gm*qmiddle/(wc*fmiddle)}

* high section
GH1P VSS hx1p mx2p VSS {gm}
GH1FP hx1p VSS hx2p VSS {gm}
CH1P hx1p VSS {gm/(wc*fhigh*qhigh)}
GH2P VSS hx2p hx1p VSS {gm}
RH2P hx2p VSS {1/gm}
CH2P hx2p VSS {gm*qhigh/(wc*fhigh)}
GH1N VSS hx1n mx2n VSS {gm}
GH1FN hx1n VSS hx2n VSS {gm}
CH1N hx1n VSS {gm/(wc*fhigh*qhigh)}
GH2N VSS hx2n hx1n VSS {gm}
RH2N hx2n VSS {1/gm}
CH2N hx2n VSS {gm*qhigh/(wc*fhigh)}

* outputs sink 1 mA/V, so the DC gain is 1 A/A with the 1 kOhm inputs
GOUTP OUTP VSS hx2p VSS 1m
GOUTN OUTN VSS hx2n VSS 1m
.ends
