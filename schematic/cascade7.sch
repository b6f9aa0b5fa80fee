v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VDD sim_pinnumber=1}
C {iopin.sym} -400 -280 0 0 {name=p2 lab=VSS sim_pinnumber=2}
C {iopin.sym} -400 -260 0 0 {name=p3 lab=ITUNE sim_pinnumber=3}
C {iopin.sym} -400 -240 0 0 {name=p4 lab=INP sim_pinnumber=4}
C {iopin.sym} -400 -220 0 0 {name=p5 lab=INN sim_pinnumber=5}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=OUTP sim_pinnumber=6}
C {iopin.sym} -400 -180 0 0 {name=p7 lab=OUTN sim_pinnumber=7}
T {bias tree} -20 -600 0 0 0.3 0.3 {}
C {cascade7_bias.sym} 0 -500 0 0 {name=xbias}
C {lab_pin.sym} -90 -520 0 0 {name=l1 sig_type=std_logic lab=ITUNE}
C {lab_pin.sym} -90 -500 0 0 {name=l2 sig_type=std_logic lab=BINP}
C {lab_pin.sym} -90 -480 0 0 {name=l3 sig_type=std_logic lab=BINN}
C {lab_pin.sym} 90 -520 0 1 {name=l4 sig_type=std_logic lab=NG}
C {lab_pin.sym} 90 -500 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 90 -480 0 1 {name=l6 sig_type=std_logic lab=VSS}
T {log input cells and their level shifts} -20 -400 0 0 0.3 0.3 {}
C {log_input.sym} 0 -300 0 0 {name=xinp}
C {lab_pin.sym} -90 -310 0 0 {name=l7 sig_type=std_logic lab=INP}
C {lab_pin.sym} 90 -310 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {log_input.sym} 250 -300 0 0 {name=xinn}
C {lab_pin.sym} 160 -310 0 0 {name=l9 sig_type=std_logic lab=INN}
C {lab_pin.sym} 340 -310 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {eplus_shift.sym} 500 -300 0 0 {name=xsinp0}
C {lab_pin.sym} 410 -310 0 0 {name=l11 sig_type=std_logic lab=BINP}
C {lab_pin.sym} 410 -290 0 0 {name=l12 sig_type=std_logic lab=INP}
C {lab_pin.sym} 590 -310 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {eplus_shift.sym} 750 -300 0 0 {name=xsinn0}
C {lab_pin.sym} 660 -310 0 0 {name=l14 sig_type=std_logic lab=BINN}
C {lab_pin.sym} 660 -290 0 0 {name=l15 sig_type=std_logic lab=INN}
C {lab_pin.sym} 840 -310 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {eplus_shift.sym} 1000 -300 0 0 {name=xsinp1}
C {lab_pin.sym} 910 -310 0 0 {name=l17 sig_type=std_logic lab=BINP}
C {lab_pin.sym} 910 -290 0 0 {name=l18 sig_type=std_logic lab=INP}
C {lab_pin.sym} 1090 -310 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {eplus_shift.sym} 1250 -300 0 0 {name=xsinn1}
C {lab_pin.sym} 1160 -310 0 0 {name=l20 sig_type=std_logic lab=BINN}
C {lab_pin.sym} 1160 -290 0 0 {name=l21 sig_type=std_logic lab=INN}
C {lab_pin.sym} 1340 -310 0 1 {name=l22 sig_type=std_logic lab=VSS}
T {sections in order of rising Q: real pole, low, middle, high} -20 -200 0 0 0.3 0.3 {}
C {cascade_pole.sym} 0 -100 0 0 {name=xpole}
C {lab_pin.sym} -90 -90 0 0 {name=l23 sig_type=std_logic lab=ITUNE}
C {lab_pin.sym} -90 -70 0 0 {name=l24 sig_type=std_logic lab=NG}
C {lab_pin.sym} 90 -70 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 90 -50 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -90 -130 0 0 {name=l27 sig_type=std_logic lab=BINP}
C {lab_pin.sym} -90 -110 0 0 {name=l28 sig_type=std_logic lab=BINN}
C {lab_pin.sym} 90 -150 0 1 {name=l29 sig_type=std_logic lab=PBP}
C {lab_pin.sym} 90 -130 0 1 {name=l30 sig_type=std_logic lab=PBN}
C {lab_pin.sym} 90 -110 0 1 {name=l31 sig_type=std_logic lab=PXP}
C {lab_pin.sym} 90 -90 0 1 {name=l32 sig_type=std_logic lab=PXN}
C {cascade_biquad.sym} 300 -100 0 0 {name=xlow}
C {lab_pin.sym} 210 -90 0 0 {name=l33 sig_type=std_logic lab=ITUNE}
C {lab_pin.sym} 210 -70 0 0 {name=l34 sig_type=std_logic lab=NG}
C {lab_pin.sym} 390 -50 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 390 -30 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 210 -130 0 0 {name=l37 sig_type=std_logic lab=PBP}
C {lab_pin.sym} 210 -110 0 0 {name=l38 sig_type=std_logic lab=PBN}
C {lab_pin.sym} 390 -170 0 1 {name=l39 sig_type=std_logic lab=LBP}
C {lab_pin.sym} 390 -150 0 1 {name=l40 sig_type=std_logic lab=LBN}
C {lab_pin.sym} 390 -130 0 1 {name=l41 sig_type=std_logic lab=LX1P}
C {lab_pin.sym} 390 -110 0 1 {name=l42 sig_type=std_logic lab=LX1N}
C {lab_pin.sym} 390 -90 0 1 {name=l43 sig_type=std_logic lab=LX2P}
C {lab_pin.sym} 390 -70 0 1 {name=l44 sig_type=std_logic lab=LX2N}
C {cascade_biquad.sym} 600 -100 0 0 {name=xmiddle}
C {lab_pin.sym} 510 -90 0 0 {name=l45 sig_type=std_logic lab=ITUNE}
C {lab_pin.sym} 510 -70 0 0 {name=l46 sig_type=std_logic lab=NG}
C {lab_pin.sym} 690 -50 0 1 {name=l47 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 690 -30 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 510 -130 0 0 {name=l49 sig_type=std_logic lab=LBP}
C {lab_pin.sym} 510 -110 0 0 {name=l50 sig_type=std_logic lab=LBN}
C {lab_pin.sym} 690 -170 0 1 {name=l51 sig_type=std_logic lab=MBP}
C {lab_pin.sym} 690 -150 0 1 {name=l52 sig_type=std_logic lab=MBN}
C {lab_pin.sym} 690 -130 0 1 {name=l53 sig_type=std_logic lab=MX1P}
C {lab_pin.sym} 690 -110 0 1 {name=l54 sig_type=std_logic lab=MX1N}
C {lab_pin.sym} 690 -90 0 1 {name=l55 sig_type=std_logic lab=MX2P}
C {lab_pin.sym} 690 -70 0 1 {name=l56 sig_type=std_logic lab=MX2N}
C {cascade_biquad.sym} 900 -100 0 0 {name=xhigh}
C {lab_pin.sym} 810 -90 0 0 {name=l57 sig_type=std_logic lab=ITUNE}
C {lab_pin.sym} 810 -70 0 0 {name=l58 sig_type=std_logic lab=NG}
C {lab_pin.sym} 990 -50 0 1 {name=l59 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 990 -30 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 810 -130 0 0 {name=l61 sig_type=std_logic lab=MBP}
C {lab_pin.sym} 810 -110 0 0 {name=l62 sig_type=std_logic lab=MBN}
C {lab_pin.sym} 990 -170 0 1 {name=l63 sig_type=std_logic lab=HBP}
C {lab_pin.sym} 990 -150 0 1 {name=l64 sig_type=std_logic lab=HBN}
C {lab_pin.sym} 990 -130 0 1 {name=l65 sig_type=std_logic lab=HX1P}
C {lab_pin.sym} 990 -110 0 1 {name=l66 sig_type=std_logic lab=HX1N}
C {lab_pin.sym} 990 -90 0 1 {name=l67 sig_type=std_logic lab=HX2P}
C {lab_pin.sym} 990 -70 0 1 {name=l68 sig_type=std_logic lab=HX2N}
T {antilog output cells} -20 100 0 0 0.3 0.3 {}
C {antilog.sym} 0 200 0 0 {name=xoutp}
C {lab_pin.sym} -90 190 0 0 {name=l69 sig_type=std_logic lab=HX2P}
C {lab_pin.sym} 90 190 0 1 {name=l70 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 90 210 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {antilog.sym} 250 200 0 0 {name=xoutn}
C {lab_pin.sym} 160 190 0 0 {name=l72 sig_type=std_logic lab=HX2N}
C {lab_pin.sym} 340 190 0 1 {name=l73 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 340 210 0 1 {name=l74 sig_type=std_logic lab=VSS}
T {capacitors, cap_cmim units of one size per section} -20 300 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 400 0 0 {name=CPP[31:0]
model=cap_cmim
spiceprefix=X
w=7.99e-6
l=7.99e-6
m=1
}
C {lab_pin.sym} 0 370 0 0 {name=l75 sig_type=std_logic lab=PXP}
C {lab_pin.sym} 0 430 0 0 {name=l76 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 100 400 0 0 {name=CPN[31:0]
model=cap_cmim
spiceprefix=X
w=7.99e-6
l=7.99e-6
m=1
}
C {lab_pin.sym} 100 370 0 0 {name=l77 sig_type=std_logic lab=PXN}
C {lab_pin.sym} 100 430 0 0 {name=l78 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 200 400 0 0 {name=CL1P[34:0]
model=cap_cmim
spiceprefix=X
w=8.34e-6
l=8.34e-6
m=1
}
C {lab_pin.sym} 200 370 0 0 {name=l79 sig_type=std_logic lab=LX1P}
C {lab_pin.sym} 200 430 0 0 {name=l80 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 300 400 0 0 {name=CL1N[34:0]
model=cap_cmim
spiceprefix=X
w=8.34e-6
l=8.34e-6
m=1
}
C {lab_pin.sym} 300 370 0 0 {name=l81 sig_type=std_logic lab=LX1N}
C {lab_pin.sym} 300 430 0 0 {name=l82 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 400 400 0 0 {name=CL2P[11:0]
model=cap_cmim
spiceprefix=X
w=8.34e-6
l=8.34e-6
m=1
}
C {lab_pin.sym} 400 370 0 0 {name=l83 sig_type=std_logic lab=LX2P}
C {lab_pin.sym} 400 430 0 0 {name=l84 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 500 400 0 0 {name=CL2N[11:0]
model=cap_cmim
spiceprefix=X
w=8.34e-6
l=8.34e-6
m=1
}
C {lab_pin.sym} 500 370 0 0 {name=l85 sig_type=std_logic lab=LX2N}
C {lab_pin.sym} 500 430 0 0 {name=l86 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 600 400 0 0 {name=CM1P[15:0]
model=cap_cmim
spiceprefix=X
w=7.7e-6
l=7.7e-6
m=1
}
C {lab_pin.sym} 600 370 0 0 {name=l87 sig_type=std_logic lab=MX1P}
C {lab_pin.sym} 600 430 0 0 {name=l88 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 700 400 0 0 {name=CM1N[15:0]
model=cap_cmim
spiceprefix=X
w=7.7e-6
l=7.7e-6
m=1
}
C {lab_pin.sym} 700 370 0 0 {name=l89 sig_type=std_logic lab=MX1N}
C {lab_pin.sym} 700 430 0 0 {name=l90 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 800 400 0 0 {name=CM2P[12:0]
model=cap_cmim
spiceprefix=X
w=7.7e-6
l=7.7e-6
m=1
}
C {lab_pin.sym} 800 370 0 0 {name=l91 sig_type=std_logic lab=MX2P}
C {lab_pin.sym} 800 430 0 0 {name=l92 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 900 400 0 0 {name=CM2N[12:0]
model=cap_cmim
spiceprefix=X
w=7.7e-6
l=7.7e-6
m=1
}
C {lab_pin.sym} 900 370 0 0 {name=l93 sig_type=std_logic lab=MX2N}
C {lab_pin.sym} 900 430 0 0 {name=l94 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1000 400 0 0 {name=CH1P[7:0]
model=cap_cmim
spiceprefix=X
w=7.0e-6
l=7.0e-6
m=1
}
C {lab_pin.sym} 1000 370 0 0 {name=l95 sig_type=std_logic lab=HX1P}
C {lab_pin.sym} 1000 430 0 0 {name=l96 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1100 400 0 0 {name=CH1N[7:0]
model=cap_cmim
spiceprefix=X
w=7.0e-6
l=7.0e-6
m=1
}
C {lab_pin.sym} 1100 370 0 0 {name=l97 sig_type=std_logic lab=HX1N}
C {lab_pin.sym} 1100 430 0 0 {name=l98 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1200 400 0 0 {name=CH2P[13:0]
model=cap_cmim
spiceprefix=X
w=7.0e-6
l=7.0e-6
m=1
}
C {lab_pin.sym} 1200 370 0 0 {name=l99 sig_type=std_logic lab=HX2P}
C {lab_pin.sym} 1200 430 0 0 {name=l100 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1300 400 0 0 {name=CH2N[13:0]
model=cap_cmim
spiceprefix=X
w=7.0e-6
l=7.0e-6
m=1
}
C {lab_pin.sym} 1300 370 0 0 {name=l101 sig_type=std_logic lab=HX2N}
C {lab_pin.sym} 1300 430 0 0 {name=l102 sig_type=std_logic lab=VSS}
