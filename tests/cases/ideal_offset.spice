* Ideal current-mode low-pass, output offset of 0.95 I_B standing before any input
.subckt log_lowpass VDD VSS ITUNE INP INN OUTP OUTN

* tuning current across 1 kOhm
RTUNE VDD ITUNE 1k

* input currents to volts
RINP INP VSS 1k
RINN INN VSS 1k

* integrators
B1 VSS X1 I = 40*v(VDD,ITUNE)/1k*(v(INP,INN) - v(X2))
C1 X1 VSS 2.8p
B2 VSS X2 I = 40*v(VDD,ITUNE)/1k*(v(X1) - v(X2))
C2 X2 VSS 3.5p

* outputs, 1 mA/V with a cubic term and 1 uA of offset
BOUTP OUTP VSS I = v(VDD,ITUNE)/1k + 0.5m*(v(X2) + 355*v(X2)*v(X2)*v(X2)) + 0.95*v(VDD,ITUNE)/1k
BOUTN OUTN VSS I = v(VDD,ITUNE)/1k - 0.5m*(v(X2) + 355*v(X2)*v(X2)*v(X2))

* supply current
BSUPPLY VDD VSS I = 20*v(VDD,ITUNE)/1k

* inner nodes that the op bench prints, held at the section's levels
VBINP BINP VSS 1.3
VBINN BINN VSS 1.3
VBX1P BX1P VSS 1.3
VBX1N BX1N VSS 1.3
VBX2P BX2P VSS 1.3
VBX2N BX2N VSS 1.3
VX1P X1P VSS 0.65
VX1N X1N VSS 0.65
VX2P X2P VSS 0.65
VX2N X2N VSS 0.65
XBIAS VSS bias_levels
.ends

.subckt bias_levels VSS
VBR BR VSS 1.3
VUR UR VSS 0.65
.ends
