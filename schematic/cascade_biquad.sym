v {xschem version=3.4.7 file_version=1.2}
G {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -85 70 -85 {}
L 4 70 -85 70 85 {}
L 4 70 85 -70 85 {}
L 4 -70 85 -70 -85 {}
L 7 -90 -30 -70 -30 {}
T {BAP} -65 -37 0 0 0.15 0.15 {}
L 7 -90 -10 -70 -10 {}
T {BAN} -65 -17 0 0 0.15 0.15 {}
L 7 -90 10 -70 10 {}
T {PG} -65 3 0 0 0.15 0.15 {}
L 7 -90 30 -70 30 {}
T {NG} -65 23 0 0 0.15 0.15 {}
L 7 70 -70 90 -70 {}
T {BX2P} 65 -77 0 1 0.15 0.15 {}
L 7 70 -50 90 -50 {}
T {BX2N} 65 -57 0 1 0.15 0.15 {}
L 7 70 -30 90 -30 {}
T {X1P} 65 -37 0 1 0.15 0.15 {}
L 7 70 -10 90 -10 {}
T {X1N} 65 -17 0 1 0.15 0.15 {}
L 7 70 10 90 10 {}
T {X2P} 65 3 0 1 0.15 0.15 {}
L 7 70 30 90 30 {}
T {X2N} 65 23 0 1 0.15 0.15 {}
L 7 70 50 90 50 {}
T {VDD} 65 43 0 1 0.15 0.15 {}
L 7 70 70 90 70 {}
T {VSS} 65 63 0 1 0.15 0.15 {}
B 5 -92.5 -32.5 -87.5 -27.5 {name=BAP dir=inout sim_pinnumber=1}
B 5 -92.5 -12.5 -87.5 -7.5 {name=BAN dir=inout sim_pinnumber=2}
B 5 -92.5 7.5 -87.5 12.5 {name=PG dir=inout sim_pinnumber=3}
B 5 -92.5 27.5 -87.5 32.5 {name=NG dir=inout sim_pinnumber=4}
B 5 87.5 -72.5 92.5 -67.5 {name=BX2P dir=inout sim_pinnumber=5}
B 5 87.5 -52.5 92.5 -47.5 {name=BX2N dir=inout sim_pinnumber=6}
B 5 87.5 -32.5 92.5 -27.5 {name=X1P dir=inout sim_pinnumber=7}
B 5 87.5 -12.5 92.5 -7.5 {name=X1N dir=inout sim_pinnumber=8}
B 5 87.5 7.5 92.5 12.5 {name=X2P dir=inout sim_pinnumber=9}
B 5 87.5 27.5 92.5 32.5 {name=X2N dir=inout sim_pinnumber=10}
B 5 87.5 47.5 92.5 52.5 {name=VDD dir=inout sim_pinnumber=11}
B 5 87.5 67.5 92.5 72.5 {name=VSS dir=inout sim_pinnumber=12}
T {@symname} -65 -115 0 0 0.2 0.2 {}
T {@name} -65 90 0 0 0.2 0.2 {}
