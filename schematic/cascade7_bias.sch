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
C {iopin.sym} -400 -200 0 0 {name=p6 lab=NG sim_pinnumber=6}
T {ITUNE diode, input level-shift sources, replica source} -20 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -100 0 0 {model=sg13_hv_pmos
spiceprefix=X
w=40u
l=1u
ng=4
m=1
name=MPT[7:0]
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
name=MPBINP[7:0]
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
name=MPBINN[7:0]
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
name=MPBR[3:0]
}
C {lab_pin.sym} 470 -70 0 1 {name=l13 sig_type=std_logic lab=BR}
C {lab_pin.sym} 430 -100 0 0 {name=l14 sig_type=std_logic lab=ITUNE}
C {lab_pin.sym} 470 -130 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 470 -100 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {replica of a level shift, and the sink diode whose gate line NG feeds every sink} -20 0 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 0 100 0 0 {name=QLR[15:0]
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 20 70 0 1 {name=l17 sig_type=std_logic lab=BR}
C {lab_pin.sym} -20 100 0 0 {name=l18 sig_type=std_logic lab=BR}
C {lab_pin.sym} 20 130 0 1 {name=l19 sig_type=std_logic lab=NG}
C {lab_pin.sym} 20 100 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {model=sg13_hv_nmos
spiceprefix=X
w=30u
l=4u
ng=2
m=1
name=MNR[3:0]
}
C {lab_pin.sym} 20 270 0 1 {name=l21 sig_type=std_logic lab=NG}
C {lab_pin.sym} -20 300 0 0 {name=l22 sig_type=std_logic lab=NG}
C {lab_pin.sym} 20 330 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 300 0 1 {name=l24 sig_type=std_logic lab=VSS}
