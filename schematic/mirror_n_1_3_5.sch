v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=REF sim_pinnumber=1}
C {iopin.sym} -400 -280 0 0 {name=p2 lab=OUT1 sim_pinnumber=2}
C {iopin.sym} -400 -260 0 0 {name=p3 lab=OUT2 sim_pinnumber=3}
C {iopin.sym} -400 -240 0 0 {name=p4 lab=VSS sim_pinnumber=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {model=sg13_hv_nmos
spiceprefix=X
w=30u
l=4u
ng=2
m=1
name=MREF[1:0]
}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=REF}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=REF}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 150 0 0 0 {model=sg13_hv_nmos
spiceprefix=X
w=30u
l=4u
ng=2
m=1
name=MOUT1[5:0]
}
C {lab_pin.sym} 170 -30 0 1 {name=l5 sig_type=std_logic lab=OUT1}
C {lab_pin.sym} 130 0 0 0 {name=l6 sig_type=std_logic lab=REF}
C {lab_pin.sym} 170 30 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 170 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 0 0 0 {model=sg13_hv_nmos
spiceprefix=X
w=30u
l=4u
ng=2
m=1
name=MOUT2[9:0]
}
C {lab_pin.sym} 320 -30 0 1 {name=l9 sig_type=std_logic lab=OUT2}
C {lab_pin.sym} 280 0 0 0 {name=l10 sig_type=std_logic lab=REF}
C {lab_pin.sym} 320 30 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
