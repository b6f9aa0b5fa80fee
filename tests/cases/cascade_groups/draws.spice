* three npn13G2 on one base voltage; the collector currents show each one's area draw
.option seed=3
VB B 0 0.8
VC1 C1 0 1
VC2 C2 0 1
VC3 C3 0 1
XQ1 C1 B 0 0 MODEL Nx=1 SWITCH
XQ2 C2 B 0 0 MODEL Nx=1
XQ3 C3 B 0 0 MODEL Nx=1
.control
op
print i(vc1) i(vc2) i(vc3)
.endc
.end
