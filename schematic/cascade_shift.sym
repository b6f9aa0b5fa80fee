v {xschem version=3.4.7 file_version=1.2}
G {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -30 70 -30 {}
L 4 70 -30 70 30 {}
L 4 70 30 -70 30 {}
L 4 -70 30 -70 -30 {}
L 7 -90 -10 -70 -10 {}
T {B} -65 -17 0 0 0.15 0.15 {}
L 7 -90 10 -70 10 {}
T {U} -65 3 0 0 0.15 0.15 {}
L 7 70 -10 90 -10 {}
T {VSS} 65 -17 0 1 0.15 0.15 {}
B 5 -92.5 -12.5 -87.5 -7.5 {name=B dir=inout sim_pinnumber=1}
B 5 -92.5 7.5 -87.5 12.5 {name=U dir=inout sim_pinnumber=2}
B 5 87.5 -12.5 92.5 -7.5 {name=VSS dir=inout sim_pinnumber=3}
T {@symname} -65 -60 0 0 0.2 0.2 {}
T {@name} -65 35 0 0 0.2 0.2 {}
