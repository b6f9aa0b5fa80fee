* Ideal current-mode low-pass with the section's ports, integrators of 40 S/A x I_TUNE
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
BOUTP OUTP VSS I = v(VDD,ITUNE)/1k + 0.5m*(v(X2) + 355*v(X2)*v(X2)*v(X2)) + 1u
BOUTN OUTN VSS I = v(VDD,ITUNE)/1k - 0.5m*(v(X2) + 355*v(X2)*v(X2)*v(X2))

* supply current
BSUPPLY VDD VSS I = 20*v(VDD,ITUNE)/1k
.ends
