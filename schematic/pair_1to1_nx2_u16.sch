v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -220 -60 0 0 {name=p1 lab=CP sim_pinnumber=1}
C {iopin.sym} -220 -20 0 0 {name=p2 lab=CN sim_pinnumber=2}
C {iopin.sym} -220 20 0 0 {name=p3 lab=VSS sim_pinnumber=3}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=QP[15:0]
model=npn13G2
spiceprefix=X
Nx=2
}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=CP}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=CN}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 200 0 0 0 {name=QN[15:0]
model=npn13G2
spiceprefix=X
Nx=2
}
C {lab_pin.sym} 220 -30 0 1 {name=l5 sig_type=std_logic lab=CN}
C {lab_pin.sym} 180 0 0 0 {name=l6 sig_type=std_logic lab=CP}
C {lab_pin.sym} 220 30 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
