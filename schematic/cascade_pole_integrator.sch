v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VDD sim_pinnumber=1}
C {iopin.sym} -400 -280 0 0 {name=p2 lab=VSS sim_pinnumber=2}
C {iopin.sym} -400 -260 0 0 {name=p3 lab=BAP sim_pinnumber=3}
C {iopin.sym} -400 -240 0 0 {name=p4 lab=BAN sim_pinnumber=4}
C {iopin.sym} -400 -220 0 0 {name=p5 lab=BFP sim_pinnumber=5}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=BFN sim_pinnumber=6}
C {iopin.sym} -400 -180 0 0 {name=p7 lab=XP sim_pinnumber=7}
C {iopin.sym} -400 -160 0 0 {name=p8 lab=XN sim_pinnumber=8}
T {E+ transistors} -20 -160 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 0 -100 0 0 {name=QEAP[15:0]
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 20 -130 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 -100 0 0 {name=l2 sig_type=std_logic lab=BAP}
C {lab_pin.sym} 20 -70 0 1 {name=l3 sig_type=std_logic lab=XP}
C {lab_pin.sym} 20 -100 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 200 -100 0 0 {name=QEFP[63:0]
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 220 -130 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 -100 0 0 {name=l6 sig_type=std_logic lab=BFN}
C {lab_pin.sym} 220 -70 0 1 {name=l7 sig_type=std_logic lab=XP}
C {lab_pin.sym} 220 -100 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 400 -100 0 0 {name=QEAN[15:0]
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 420 -130 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 -100 0 0 {name=l10 sig_type=std_logic lab=BAN}
C {lab_pin.sym} 420 -70 0 1 {name=l11 sig_type=std_logic lab=XN}
C {lab_pin.sym} 420 -100 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 600 -100 0 0 {name=QEFN[63:0]
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 620 -130 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 -100 0 0 {name=l14 sig_type=std_logic lab=BFP}
C {lab_pin.sym} 620 -70 0 1 {name=l15 sig_type=std_logic lab=XN}
C {lab_pin.sym} 620 -100 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {connection pair} -20 40 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 0 100 0 0 {name=QPA[15:0]
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 20 70 0 1 {name=l17 sig_type=std_logic lab=XP}
C {lab_pin.sym} -20 100 0 0 {name=l18 sig_type=std_logic lab=XN}
C {lab_pin.sym} 20 130 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 100 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 200 100 0 0 {name=QPB[15:0]
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 220 70 0 1 {name=l21 sig_type=std_logic lab=XN}
C {lab_pin.sym} 180 100 0 0 {name=l22 sig_type=std_logic lab=XP}
C {lab_pin.sym} 220 130 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 100 0 1 {name=l24 sig_type=std_logic lab=VSS}
