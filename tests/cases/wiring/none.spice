.subckt none A B
X0 A B A A npn13g2 nx=1
.ends none
