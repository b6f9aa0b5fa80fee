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
C {iopin.sym} -400 -220 0 0 {name=p5 lab=OUT4 sim_pinnumber=5}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=OUT5 sim_pinnumber=6}
C {iopin.sym} -400 -180 0 0 {name=p7 lab=OUT6 sim_pinnumber=7}
C {iopin.sym} -400 -160 0 0 {name=p8 lab=OUT7 sim_pinnumber=8}
C {iopin.sym} -400 -140 0 0 {name=p9 lab=S sim_pinnumber=9}
C {iopin.sym} -400 -120 0 0 {name=p10 lab=B sim_pinnumber=10}
C {iopin.sym} -400 -100 0 0 {name=p11 lab=VSS sim_pinnumber=11}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {model=sg13_hv_pmos
spiceprefix=X
w=40u
l=2u
ng=4
m=1
name=MREF[3:0]
}
C {lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=REF}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=REF}
C {lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=S}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=B}
C {sg13g2_pr/sg13_hv_pmos.sym} 150 0 0 0 {model=sg13_hv_pmos
spiceprefix=X
w=40u
l=2u
ng=4
m=1
name=MOUT1[3:0]
}
C {lab_pin.sym} 170 30 0 1 {name=l5 sig_type=std_logic lab=OUT1}
C {lab_pin.sym} 130 0 0 0 {name=l6 sig_type=std_logic lab=REF}
C {lab_pin.sym} 170 -30 0 1 {name=l7 sig_type=std_logic lab=S}
C {lab_pin.sym} 170 0 0 1 {name=l8 sig_type=std_logic lab=B}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 0 0 0 {model=sg13_hv_pmos
spiceprefix=X
w=40u
l=2u
ng=4
m=1
name=MOUT2[3:0]
}
C {lab_pin.sym} 320 30 0 1 {name=l9 sig_type=std_logic lab=OUT2}
C {lab_pin.sym} 280 0 0 0 {name=l10 sig_type=std_logic lab=REF}
C {lab_pin.sym} 320 -30 0 1 {name=l11 sig_type=std_logic lab=S}
C {lab_pin.sym} 320 0 0 1 {name=l12 sig_type=std_logic lab=B}
C {sg13g2_pr/sg13_hv_pmos.sym} 450 0 0 0 {model=sg13_hv_pmos
spiceprefix=X
w=40u
l=2u
ng=4
m=1
name=MOUT3[3:0]
}
C {lab_pin.sym} 470 30 0 1 {name=l13 sig_type=std_logic lab=OUT3}
C {lab_pin.sym} 430 0 0 0 {name=l14 sig_type=std_logic lab=REF}
C {lab_pin.sym} 470 -30 0 1 {name=l15 sig_type=std_logic lab=S}
C {lab_pin.sym} 470 0 0 1 {name=l16 sig_type=std_logic lab=B}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {model=sg13_hv_pmos
spiceprefix=X
w=40u
l=2u
ng=4
m=1
name=MOUT4[3:0]
}
C {lab_pin.sym} 620 30 0 1 {name=l17 sig_type=std_logic lab=OUT4}
C {lab_pin.sym} 580 0 0 0 {name=l18 sig_type=std_logic lab=REF}
C {lab_pin.sym} 620 -30 0 1 {name=l19 sig_type=std_logic lab=S}
C {lab_pin.sym} 620 0 0 1 {name=l20 sig_type=std_logic lab=B}
C {sg13g2_pr/sg13_hv_pmos.sym} 750 0 0 0 {model=sg13_hv_pmos
spiceprefix=X
w=40u
l=2u
ng=4
m=1
name=MOUT5[3:0]
}
C {lab_pin.sym} 770 30 0 1 {name=l21 sig_type=std_logic lab=OUT5}
C {lab_pin.sym} 730 0 0 0 {name=l22 sig_type=std_logic lab=REF}
C {lab_pin.sym} 770 -30 0 1 {name=l23 sig_type=std_logic lab=S}
C {lab_pin.sym} 770 0 0 1 {name=l24 sig_type=std_logic lab=B}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 0 0 0 {model=sg13_hv_pmos
spiceprefix=X
w=40u
l=2u
ng=4
m=1
name=MOUT6[3:0]
}
C {lab_pin.sym} 920 30 0 1 {name=l25 sig_type=std_logic lab=OUT6}
C {lab_pin.sym} 880 0 0 0 {name=l26 sig_type=std_logic lab=REF}
C {lab_pin.sym} 920 -30 0 1 {name=l27 sig_type=std_logic lab=S}
C {lab_pin.sym} 920 0 0 1 {name=l28 sig_type=std_logic lab=B}
C {sg13g2_pr/sg13_hv_pmos.sym} 1050 0 0 0 {model=sg13_hv_pmos
spiceprefix=X
w=40u
l=2u
ng=4
m=1
name=MOUT7[3:0]
}
C {lab_pin.sym} 1070 30 0 1 {name=l29 sig_type=std_logic lab=OUT7}
C {lab_pin.sym} 1030 0 0 0 {name=l30 sig_type=std_logic lab=REF}
C {lab_pin.sym} 1070 -30 0 1 {name=l31 sig_type=std_logic lab=S}
C {lab_pin.sym} 1070 0 0 1 {name=l32 sig_type=std_logic lab=B}
