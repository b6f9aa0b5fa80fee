* Ideal stand-in with the cascade's ports: a pole at 10/3 MHz and a square term
.subckt cascade7 VDD VSS ITUNE INP INN OUTP OUTN
.param gain=1 square=1.125

* tuning current across 1 kOhm
RTUNE VDD ITUNE 1k

* differential input to volts, then one pole
RINP INP VSS 1k
RINN INN VSS 1k
BDIFF D VSS V = v(INP,INN)
RPOLE D X 1k
CPOLE X VSS 47.7465p

* outputs, gain mA/V each way, with the square term in the difference
BOUTP OUTP VSS I = v(VDD,ITUNE)/1k + 0.5m*gain*(v(X) + square*v(X)*v(X))
BOUTN OUTN VSS I = v(VDD,ITUNE)/1k - 0.5m*gain*(v(X) + square*v(X)*v(X))
.ends
