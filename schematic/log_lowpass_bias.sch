v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VDD sim_pinnumber=1}
C {iopin.sym} -400 -280 0 0 {name=p2 lab=VSS sim_pinnumber=2}
C {iopin.sym} -400 -260 0 0 {name=p3 lab=ITUNE sim_pinnumber=3}
C {iopin.sym} -400 -240 0 0 {name=p4 lab=BINP sim_pinnumber=4}
C {iopin.sym} -400 -220 0 0 {name=p5 lab=BINN sim_pinnumber=5}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=BX1P sim_pinnumber=6}
C {iopin.sym} -400 -180 0 0 {name=p7 lab=BX1N sim_pinnumber=7}
C {iopin.sym} -400 -160 0 0 {name=p8 lab=BX2P sim_pinnumber=8}
C {iopin.sym} -400 -140 0 0 {name=p9 lab=BX2N sim_pinnumber=9}
C {iopin.sym} -400 -120 0 0 {name=p10 lab=X1P sim_pinnumber=10}
C {iopin.sym} -400 -100 0 0 {name=p11 lab=X1N sim_pinnumber=11}
C {iopin.sym} -400 -80 0 0 {name=p12 lab=X2P sim_pinnumber=12}
C {iopin.sym} -400 -60 0 0 {name=p13 lab=X2N sim_pinnumber=13}
T {PMOS mirror} -20 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -100 0 0 {model=sg13_hv_pmos
spiceprefix=X
w=40u
l=1u
ng=4
m=1
name=MPT[3:0]
}
C {lab_pin.sym} 20 -70 0 1 {name=l1 sig_type=std_logic lab=ITUNE}
C {lab_pin.sym} -20 -100 0 0 {name=l2 sig_type=std_logic lab=ITUNE}
C {lab_pin.sym} 20 -130 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -100 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 150 -100 0 0 {model=sg13_hv_pmos
spiceprefix=X
w=40u
l=1u
ng=4
m=1
name=MPBINP[3:0]
}
C {lab_pin.sym} 170 -70 0 1 {name=l5 sig_type=std_logic lab=BINP}
C {lab_pin.sym} 130 -100 0 0 {name=l6 sig_type=std_logic lab=ITUNE}
C {lab_pin.sym} 170 -130 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 170 -100 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -100 0 0 {model=sg13_hv_pmos
spiceprefix=X
w=40u
l=1u
ng=4
m=1
name=MPBINN[3:0]
}
C {lab_pin.sym} 320 -70 0 1 {name=l9 sig_type=std_logic lab=BINN}
C {lab_pin.sym} 280 -100 0 0 {name=l10 sig_type=std_logic lab=ITUNE}
C {lab_pin.sym} 320 -130 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 -100 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 450 -100 0 0 {model=sg13_hv_pmos
spiceprefix=X
w=40u
l=1u
ng=4
m=1
name=MPBX1P[3:0]
}
C {lab_pin.sym} 470 -70 0 1 {name=l13 sig_type=std_logic lab=BX1P}
C {lab_pin.sym} 430 -100 0 0 {name=l14 sig_type=std_logic lab=ITUNE}
C {lab_pin.sym} 470 -130 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 470 -100 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -100 0 0 {model=sg13_hv_pmos
spiceprefix=X
w=40u
l=1u
ng=4
m=1
name=MPBX1N[3:0]
}
C {lab_pin.sym} 620 -70 0 1 {name=l17 sig_type=std_logic lab=BX1N}
C {lab_pin.sym} 580 -100 0 0 {name=l18 sig_type=std_logic lab=ITUNE}
C {lab_pin.sym} 620 -130 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 -100 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 750 -100 0 0 {model=sg13_hv_pmos
spiceprefix=X
w=40u
l=1u
ng=4
m=1
name=MPBX2P[3:0]
}
C {lab_pin.sym} 770 -70 0 1 {name=l21 sig_type=std_logic lab=BX2P}
C {lab_pin.sym} 730 -100 0 0 {name=l22 sig_type=std_logic lab=ITUNE}
C {lab_pin.sym} 770 -130 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 770 -100 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -100 0 0 {model=sg13_hv_pmos
spiceprefix=X
w=40u
l=1u
ng=4
m=1
name=MPBX2N[3:0]
}
C {lab_pin.sym} 920 -70 0 1 {name=l25 sig_type=std_logic lab=BX2N}
C {lab_pin.sym} 880 -100 0 0 {name=l26 sig_type=std_logic lab=ITUNE}
C {lab_pin.sym} 920 -130 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 -100 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1050 -100 0 0 {model=sg13_hv_pmos
spiceprefix=X
w=40u
l=1u
ng=4
m=1
name=MPBR[3:0]
}
C {lab_pin.sym} 1070 -70 0 1 {name=l29 sig_type=std_logic lab=BR}
C {lab_pin.sym} 1030 -100 0 0 {name=l30 sig_type=std_logic lab=ITUNE}
C {lab_pin.sym} 1070 -130 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1070 -100 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {replica, four units} -20 0 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 0 100 0 0 {name=QLR[3:0]
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 20 70 0 1 {name=l33 sig_type=std_logic lab=BR}
C {lab_pin.sym} -20 100 0 0 {name=l34 sig_type=std_logic lab=BR}
C {lab_pin.sym} 20 130 0 1 {name=l35 sig_type=std_logic lab=UR}
C {lab_pin.sym} 20 100 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 200 100 0 0 {name=QDUM[27:0]
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 220 70 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 100 0 0 {name=l61 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 130 0 1 {name=l62 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 100 0 1 {name=l63 sig_type=std_logic lab=VSS}
T {dummy group of the level-shift quad} 160 150 0 0 0.2 0.2 {}
T {sink mirror} -20 200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {model=sg13_hv_nmos
spiceprefix=X
w=30u
l=4u
ng=2
m=1
name=MNR[3:0]
}
C {lab_pin.sym} 20 270 0 1 {name=l37 sig_type=std_logic lab=UR}
C {lab_pin.sym} -20 300 0 0 {name=l38 sig_type=std_logic lab=UR}
C {lab_pin.sym} 20 330 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 300 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 150 300 0 0 {model=sg13_hv_nmos
spiceprefix=X
w=30u
l=4u
ng=2
m=1
name=MKX1P[3:0]
}
C {lab_pin.sym} 170 270 0 1 {name=l41 sig_type=std_logic lab=X1P}
C {lab_pin.sym} 130 300 0 0 {name=l42 sig_type=std_logic lab=UR}
C {lab_pin.sym} 170 330 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 170 300 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 300 0 0 {model=sg13_hv_nmos
spiceprefix=X
w=30u
l=4u
ng=2
m=1
name=MKX1N[3:0]
}
C {lab_pin.sym} 320 270 0 1 {name=l45 sig_type=std_logic lab=X1N}
C {lab_pin.sym} 280 300 0 0 {name=l46 sig_type=std_logic lab=UR}
C {lab_pin.sym} 320 330 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 300 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 450 300 0 0 {model=sg13_hv_nmos
spiceprefix=X
w=30u
l=4u
ng=2
m=1
name=MKX2P[3:0]
}
C {lab_pin.sym} 470 270 0 1 {name=l49 sig_type=std_logic lab=X2P}
C {lab_pin.sym} 430 300 0 0 {name=l50 sig_type=std_logic lab=UR}
C {lab_pin.sym} 470 330 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 470 300 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 300 0 0 {model=sg13_hv_nmos
spiceprefix=X
w=30u
l=4u
ng=2
m=1
name=MKX2N[3:0]
}
C {lab_pin.sym} 620 270 0 1 {name=l53 sig_type=std_logic lab=X2N}
C {lab_pin.sym} 580 300 0 0 {name=l54 sig_type=std_logic lab=UR}
C {lab_pin.sym} 620 330 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 300 0 1 {name=l56 sig_type=std_logic lab=VSS}
