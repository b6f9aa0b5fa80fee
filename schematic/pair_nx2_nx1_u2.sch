v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 20 -60 20 -30 {lab=CP}
N 20 30 20 60 {lab=E}
N 20 0 80 0 {lab=VSS}
N 220 -60 220 -30 {lab=CP}
N 220 30 220 60 {lab=E}
N 220 0 280 0 {lab=VSS}
N 20 140 20 170 {lab=CN}
N 20 230 20 260 {lab=E}
N 20 200 80 200 {lab=VSS}
N 220 140 220 170 {lab=CN}
N 220 230 220 260 {lab=E}
N 220 200 280 200 {lab=VSS}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=QP1
model=npn13G2
spiceprefix=X
Nx=2
}
C {lab_pin.sym} 20 -60 0 0 {name=l1 sig_type=std_logic lab=CP}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=CN}
C {lab_pin.sym} 20 60 0 0 {name=l3 sig_type=std_logic lab=E}
C {lab_pin.sym} 80 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 200 0 0 0 {name=QP2
model=npn13G2
spiceprefix=X
Nx=2
}
C {lab_pin.sym} 220 -60 0 0 {name=l5 sig_type=std_logic lab=CP}
C {lab_pin.sym} 180 0 0 0 {name=l6 sig_type=std_logic lab=CN}
C {lab_pin.sym} 220 60 0 0 {name=l7 sig_type=std_logic lab=E}
C {lab_pin.sym} 280 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 0 200 0 0 {name=QN1
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 20 140 0 0 {name=l9 sig_type=std_logic lab=CN}
C {lab_pin.sym} -20 200 0 0 {name=l10 sig_type=std_logic lab=CP}
C {lab_pin.sym} 20 260 0 0 {name=l11 sig_type=std_logic lab=E}
C {lab_pin.sym} 80 200 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 200 200 0 0 {name=QN2
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 220 140 0 0 {name=l13 sig_type=std_logic lab=CN}
C {lab_pin.sym} 180 200 0 0 {name=l14 sig_type=std_logic lab=CP}
C {lab_pin.sym} 220 260 0 0 {name=l15 sig_type=std_logic lab=E}
C {lab_pin.sym} 280 200 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {iopin.sym} -220 -60 0 0 {name=p1 lab=CP sim_pinnumber=1}
C {iopin.sym} -220 -20 0 0 {name=p2 lab=CN sim_pinnumber=2}
C {iopin.sym} -220 20 0 0 {name=p3 lab=E sim_pinnumber=3}
C {iopin.sym} -220 60 0 0 {name=p4 lab=VSS sim_pinnumber=4}
