v {xschem version=3.4.7 file_version=1.2}
G {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -50 70 -50 {}
L 4 70 -50 70 50 {}
L 4 70 50 -70 50 {}
L 4 -70 50 -70 -50 {}
L 7 -90 -30 -70 -30 {}
T {BAP} -65 -37 0 0 0.15 0.15 {}
L 7 -90 -10 -70 -10 {}
T {BAN} -65 -17 0 0 0.15 0.15 {}
L 7 -90 10 -70 10 {}
T {BFP} -65 3 0 0 0.15 0.15 {}
L 7 -90 30 -70 30 {}
T {BFN} -65 23 0 0 0.15 0.15 {}
L 7 70 -30 90 -30 {}
T {XP} 65 -37 0 1 0.15 0.15 {}
L 7 70 -10 90 -10 {}
T {XN} 65 -17 0 1 0.15 0.15 {}
L 7 70 10 90 10 {}
T {VDD} 65 3 0 1 0.15 0.15 {}
L 7 70 30 90 30 {}
T {VSS} 65 23 0 1 0.15 0.15 {}
B 5 -92.5 -32.5 -87.5 -27.5 {name=BAP dir=inout sim_pinnumber=1}
B 5 -92.5 -12.5 -87.5 -7.5 {name=BAN dir=inout sim_pinnumber=2}
B 5 -92.5 7.5 -87.5 12.5 {name=BFP dir=inout sim_pinnumber=3}
B 5 -92.5 27.5 -87.5 32.5 {name=BFN dir=inout sim_pinnumber=4}
B 5 87.5 -32.5 92.5 -27.5 {name=XP dir=inout sim_pinnumber=5}
B 5 87.5 -12.5 92.5 -7.5 {name=XN dir=inout sim_pinnumber=6}
B 5 87.5 7.5 92.5 12.5 {name=VDD dir=inout sim_pinnumber=7}
B 5 87.5 27.5 92.5 32.5 {name=VSS dir=inout sim_pinnumber=8}
T {@symname} -65 -80 0 0 0.2 0.2 {}
T {@name} -65 55 0 0 0.2 0.2 {}
