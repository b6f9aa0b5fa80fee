v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -220 -60 0 0 {name=p1 lab=CA sim_pinnumber=1}
C {iopin.sym} -220 -20 0 0 {name=p2 lab=CB sim_pinnumber=2}
C {iopin.sym} -220 20 0 0 {name=p3 lab=CC sim_pinnumber=3}
C {iopin.sym} -220 60 0 0 {name=p4 lab=CD sim_pinnumber=4}
C {iopin.sym} -220 100 0 0 {name=p5 lab=BA sim_pinnumber=5}
C {iopin.sym} -220 140 0 0 {name=p6 lab=BB sim_pinnumber=6}
C {iopin.sym} -220 180 0 0 {name=p7 lab=BC sim_pinnumber=7}
C {iopin.sym} -220 220 0 0 {name=p8 lab=BD sim_pinnumber=8}
C {iopin.sym} -220 260 0 0 {name=p9 lab=EB sim_pinnumber=9}
C {iopin.sym} -220 300 0 0 {name=p10 lab=ED sim_pinnumber=10}
C {iopin.sym} -220 340 0 0 {name=p11 lab=VSS sim_pinnumber=11}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=QA[15:0]
model=npn13G2
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=CA}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=BA}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 200 0 0 0 {name=QB[15:0]
model=npn13G2
spiceprefix=X
}
C {lab_pin.sym} 220 -30 0 1 {name=l5 sig_type=std_logic lab=CB}
C {lab_pin.sym} 180 0 0 0 {name=l6 sig_type=std_logic lab=BB}
C {lab_pin.sym} 220 30 0 1 {name=l7 sig_type=std_logic lab=EB}
C {lab_pin.sym} 220 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 400 0 0 0 {name=QC[15:0]
model=npn13G2
spiceprefix=X
}
C {lab_pin.sym} 420 -30 0 1 {name=l9 sig_type=std_logic lab=CC}
C {lab_pin.sym} 380 0 0 0 {name=l10 sig_type=std_logic lab=BC}
C {lab_pin.sym} 420 30 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 600 0 0 0 {name=QD[15:0]
model=npn13G2
spiceprefix=X
}
C {lab_pin.sym} 620 -30 0 1 {name=l13 sig_type=std_logic lab=CD}
C {lab_pin.sym} 580 0 0 0 {name=l14 sig_type=std_logic lab=BD}
C {lab_pin.sym} 620 30 0 1 {name=l15 sig_type=std_logic lab=ED}
C {lab_pin.sym} 620 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
