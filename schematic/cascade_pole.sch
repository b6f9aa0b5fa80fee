v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VDD sim_pinnumber=1}
C {iopin.sym} -400 -280 0 0 {name=p2 lab=VSS sim_pinnumber=2}
C {iopin.sym} -400 -260 0 0 {name=p3 lab=PG sim_pinnumber=3}
C {iopin.sym} -400 -240 0 0 {name=p4 lab=NG sim_pinnumber=4}
C {iopin.sym} -400 -220 0 0 {name=p5 lab=BAP sim_pinnumber=5}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=BAN sim_pinnumber=6}
C {iopin.sym} -400 -180 0 0 {name=p7 lab=BXP sim_pinnumber=7}
C {iopin.sym} -400 -160 0 0 {name=p8 lab=BXN sim_pinnumber=8}
C {iopin.sym} -400 -140 0 0 {name=p9 lab=XP sim_pinnumber=9}
C {iopin.sym} -400 -120 0 0 {name=p10 lab=XN sim_pinnumber=10}
T {level shifts of XP and XN} -20 -200 0 0 0.3 0.3 {}
C {eplus_shift.sym} 0 -100 0 0 {name=xsxp}
C {lab_pin.sym} -90 -110 0 0 {name=l1 sig_type=std_logic lab=BXP}
C {lab_pin.sym} -90 -90 0 0 {name=l2 sig_type=std_logic lab=XP}
C {lab_pin.sym} 90 -110 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {eplus_shift.sym} 250 -100 0 0 {name=xsxn}
C {lab_pin.sym} 160 -110 0 0 {name=l4 sig_type=std_logic lab=BXN}
C {lab_pin.sym} 160 -90 0 0 {name=l5 sig_type=std_logic lab=XN}
C {lab_pin.sym} 340 -110 0 1 {name=l6 sig_type=std_logic lab=VSS}
T {lossy integrator: input, and damping from its own level shifts} -20 0 0 0 0.3 0.3 {}
C {integrator.sym} 0 100 0 0 {name=xi}
C {lab_pin.sym} -90 70 0 0 {name=l7 sig_type=std_logic lab=BAP}
C {lab_pin.sym} -90 90 0 0 {name=l8 sig_type=std_logic lab=BAN}
C {lab_pin.sym} -90 110 0 0 {name=l9 sig_type=std_logic lab=BXP}
C {lab_pin.sym} -90 130 0 0 {name=l10 sig_type=std_logic lab=BXN}
C {lab_pin.sym} 90 70 0 1 {name=l11 sig_type=std_logic lab=XP}
C {lab_pin.sym} 90 90 0 1 {name=l12 sig_type=std_logic lab=XN}
C {lab_pin.sym} 90 110 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 90 130 0 1 {name=l14 sig_type=std_logic lab=VSS}
T {sources of the level shifts and sinks of the capacitor nodes} -20 200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 300 0 0 {model=sg13_hv_pmos
spiceprefix=X
w=40u
l=1u
ng=4
m=1
name=MPBXP[3:0]
}
C {lab_pin.sym} 20 330 0 1 {name=l15 sig_type=std_logic lab=BXP}
C {lab_pin.sym} -20 300 0 0 {name=l16 sig_type=std_logic lab=PG}
C {lab_pin.sym} 20 270 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 300 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 150 300 0 0 {model=sg13_hv_pmos
spiceprefix=X
w=40u
l=1u
ng=4
m=1
name=MPBXN[3:0]
}
C {lab_pin.sym} 170 330 0 1 {name=l19 sig_type=std_logic lab=BXN}
C {lab_pin.sym} 130 300 0 0 {name=l20 sig_type=std_logic lab=PG}
C {lab_pin.sym} 170 270 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 170 300 0 1 {name=l22 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 300 0 0 {model=sg13_hv_nmos
spiceprefix=X
w=30u
l=4u
ng=2
m=1
name=MKXP[3:0]
}
C {lab_pin.sym} 320 270 0 1 {name=l23 sig_type=std_logic lab=XP}
C {lab_pin.sym} 280 300 0 0 {name=l24 sig_type=std_logic lab=NG}
C {lab_pin.sym} 320 330 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 300 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 450 300 0 0 {model=sg13_hv_nmos
spiceprefix=X
w=30u
l=4u
ng=2
m=1
name=MKXN[3:0]
}
C {lab_pin.sym} 470 270 0 1 {name=l27 sig_type=std_logic lab=XN}
C {lab_pin.sym} 430 300 0 0 {name=l28 sig_type=std_logic lab=NG}
C {lab_pin.sym} 470 330 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 470 300 0 1 {name=l30 sig_type=std_logic lab=VSS}
