v {xschem version=3.4.7 file_version=1.2}
G {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -35 70 -35 {}
L 4 70 -35 70 35 {}
L 4 70 35 -70 35 {}
L 4 -70 35 -70 -35 {}
L 7 -90 -20 -70 -20 {}
T {ITUNE} -65 -27 0 0 0.15 0.15 {}
L 7 -90 0 -70 0 {}
T {BINP} -65 -7 0 0 0.15 0.15 {}
L 7 -90 20 -70 20 {}
T {BINN} -65 13 0 0 0.15 0.15 {}
L 7 70 -20 90 -20 {}
T {NG} 65 -27 0 1 0.15 0.15 {}
L 7 70 0 90 0 {}
T {VDD} 65 -7 0 1 0.15 0.15 {}
L 7 70 20 90 20 {}
T {VSS} 65 13 0 1 0.15 0.15 {}
B 5 -92.5 -22.5 -87.5 -17.5 {name=ITUNE dir=inout sim_pinnumber=1}
B 5 -92.5 -2.5 -87.5 2.5 {name=BINP dir=inout sim_pinnumber=2}
B 5 -92.5 17.5 -87.5 22.5 {name=BINN dir=inout sim_pinnumber=3}
B 5 87.5 -22.5 92.5 -17.5 {name=NG dir=inout sim_pinnumber=4}
B 5 87.5 -2.5 92.5 2.5 {name=VDD dir=inout sim_pinnumber=5}
B 5 87.5 17.5 92.5 22.5 {name=VSS dir=inout sim_pinnumber=6}
T {@symname} -65 -65 0 0 0.2 0.2 {}
T {@name} -65 40 0 0 0.2 0.2 {}
