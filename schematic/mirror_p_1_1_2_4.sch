v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=REF sim_pinnumber=1}
C {iopin.sym} -400 -280 0 0 {name=p2 lab=OUT1 sim_pinnumber=2}
C {iopin.sym} -400 -260 0 0 {name=p3 lab=OUT2 sim_pinnumber=3}
C {iopin.sym} -400 -240 0 0 {name=p4 lab=OUT3 sim_pinnumber=4}
C {iopin.sym} -400 -220 0 0 {name=p5 lab=S sim_pinnumber=5}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=B sim_pinnumber=6}
C {iopin.sym} -400 -180 0 0 {name=p7 lab=VSS sim_pinnumber=7}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {model=sg13_hv_pmos
spiceprefix=X
w=10u
l=2u
ng=2
m=1
name=MREF[1:0]
}
C {lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=REF}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=REF}
C {lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=S}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=B}
C {sg13g2_pr/sg13_hv_pmos.sym} 150 0 0 0 {model=sg13_hv_pmos
spiceprefix=X
w=10u
l=2u
ng=2
m=1
name=MOUT1[1:0]
}
C {lab_pin.sym} 170 30 0 1 {name=l5 sig_type=std_logic lab=OUT1}
C {lab_pin.sym} 130 0 0 0 {name=l6 sig_type=std_logic lab=REF}
C {lab_pin.sym} 170 -30 0 1 {name=l7 sig_type=std_logic lab=S}
C {lab_pin.sym} 170 0 0 1 {name=l8 sig_type=std_logic lab=B}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 0 0 0 {model=sg13_hv_pmos
spiceprefix=X
w=10u
l=2u
ng=2
m=1
name=MOUT2[3:0]
}
C {lab_pin.sym} 320 30 0 1 {name=l9 sig_type=std_logic lab=OUT2}
C {lab_pin.sym} 280 0 0 0 {name=l10 sig_type=std_logic lab=REF}
C {lab_pin.sym} 320 -30 0 1 {name=l11 sig_type=std_logic lab=S}
C {lab_pin.sym} 320 0 0 1 {name=l12 sig_type=std_logic lab=B}
C {sg13g2_pr/sg13_hv_pmos.sym} 450 0 0 0 {model=sg13_hv_pmos
spiceprefix=X
w=10u
l=2u
ng=2
m=1
name=MOUT3[7:0]
}
C {lab_pin.sym} 470 30 0 1 {name=l13 sig_type=std_logic lab=OUT3}
C {lab_pin.sym} 430 0 0 0 {name=l14 sig_type=std_logic lab=REF}
C {lab_pin.sym} 470 -30 0 1 {name=l15 sig_type=std_logic lab=S}
C {lab_pin.sym} 470 0 0 1 {name=l16 sig_type=std_logic lab=B}
