v {xschem version=3.4.7 file_version=1.2}
G {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
L 7 -100 -40 -80 -40 {}
L 7 -100 0 -80 0 {}
L 7 -100 40 -80 40 {}
L 7 80 -20 100 -20 {}
L 7 80 20 100 20 {}
L 7 0 -100 0 -80 {}
L 7 0 80 0 100 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout sim_pinnumber=1}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout sim_pinnumber=2}
B 5 -102.5 -42.5 -97.5 -37.5 {name=ITUNE dir=inout sim_pinnumber=3}
B 5 -102.5 -2.5 -97.5 2.5 {name=INP dir=inout sim_pinnumber=4}
B 5 -102.5 37.5 -97.5 42.5 {name=INN dir=inout sim_pinnumber=5}
B 5 97.5 -22.5 102.5 -17.5 {name=OUTP dir=inout sim_pinnumber=6}
B 5 97.5 17.5 102.5 22.5 {name=OUTN dir=inout sim_pinnumber=7}
T {@symname} -45 -10 0 0 0.25 0.25 {}
T {@name} -75 -75 0 0 0.2 0.2 {}
T {VDD} 5 -75 0 0 0.15 0.15 {}
T {VSS} 5 62 0 0 0.15 0.15 {}
T {ITUNE} -75 -47 0 0 0.15 0.15 {}
T {INP} -75 -7 0 0 0.15 0.15 {}
T {INN} -75 33 0 0 0.15 0.15 {}
T {OUTP} 40 -27 0 0 0.15 0.15 {}
T {OUTN} 40 13 0 0 0.15 0.15 {}
