* ideal_lowpass with the damping of the second integrator reversed to -0.05 g
.subckt log_lowpass VDD VSS ITUNE INP INN OUTP OUTN
RTUNE VDD ITUNE 1k
RINP INP VSS 1k
RINN INN VSS 1k
B1 VSS X1 I = 40*v(VDD,ITUNE)/1k*(v(INP,INN) - v(X2))
C1 X1 VSS 2.8p
B2 VSS X2 I = 40*v(VDD,ITUNE)/1k*(v(X1) + 0.05*v(X2))
C2 X2 VSS 3.5p
BOUTP OUTP VSS I = v(VDD,ITUNE)/1k + 0.5m*v(X2)
BOUTN OUTN VSS I = v(VDD,ITUNE)/1k - 0.5m*v(X2)
.ends
