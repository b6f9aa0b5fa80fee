* two-level filter for the group switch
.subckt cascade7 VDD VSS A B
xlow A B VDD VSS cascade_biquad
XCL1P[1] A VSS cap_cmim w=8e-6 l=8e-6 m=1
XCL1P[0] A VSS cap_cmim w=8e-6 l=8e-6 m=1
.ends
.subckt cascade_biquad A B VDD VSS
xi1 A B VDD VSS integrator
xi2 B A VDD VSS integrator
.ends
.subckt integrator A B VDD VSS
XQEAP[1] VDD A B VSS npn13G2 Nx=1
XQEAP[0] VDD A B VSS npn13G2 Nx=1 mm_ok=0
.ends
