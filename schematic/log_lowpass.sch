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
C {log_lowpass_bias.sym} 0 -400 0 0 {name=xbias}
C {lab_pin.sym} -90 -470 0 0 {name=l1 sig_type=std_logic lab=ITUNE}
C {lab_pin.sym} -90 -450 0 0 {name=l2 sig_type=std_logic lab=X1P}
C {lab_pin.sym} -90 -430 0 0 {name=l3 sig_type=std_logic lab=X1N}
C {lab_pin.sym} -90 -410 0 0 {name=l4 sig_type=std_logic lab=X2P}
C {lab_pin.sym} -90 -390 0 0 {name=l5 sig_type=std_logic lab=X2N}
C {lab_pin.sym} 90 -470 0 1 {name=l6 sig_type=std_logic lab=BINP}
C {lab_pin.sym} 90 -450 0 1 {name=l7 sig_type=std_logic lab=BINN}
C {lab_pin.sym} 90 -430 0 1 {name=l8 sig_type=std_logic lab=BX1P}
C {lab_pin.sym} 90 -410 0 1 {name=l9 sig_type=std_logic lab=BX1N}
C {lab_pin.sym} 90 -390 0 1 {name=l10 sig_type=std_logic lab=BX2P}
C {lab_pin.sym} 90 -370 0 1 {name=l11 sig_type=std_logic lab=BX2N}
C {lab_pin.sym} 90 -350 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 90 -330 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {log_input.sym} -400 0 0 0 {name=xinp}
C {lab_pin.sym} -490 -10 0 0 {name=l14 sig_type=std_logic lab=INP}
C {lab_pin.sym} -310 -10 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {log_input.sym} -400 100 0 0 {name=xinn}
C {lab_pin.sym} -490 90 0 0 {name=l16 sig_type=std_logic lab=INN}
C {lab_pin.sym} -310 90 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {eplus_input.sym} -100 250 0 0 {name=xsinp}
C {lab_pin.sym} -190 240 0 0 {name=l18 sig_type=std_logic lab=BINP}
C {lab_pin.sym} -190 260 0 0 {name=l19 sig_type=std_logic lab=INP}
C {lab_pin.sym} -10 240 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {eplus_input.sym} 100 250 0 0 {name=xsinn}
C {lab_pin.sym} 10 240 0 0 {name=l21 sig_type=std_logic lab=BINN}
C {lab_pin.sym} 10 260 0 0 {name=l22 sig_type=std_logic lab=INN}
C {lab_pin.sym} 190 240 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {eplus_shift.sym} 300 250 0 0 {name=xsx1p}
C {lab_pin.sym} 210 240 0 0 {name=l24 sig_type=std_logic lab=BX1P}
C {lab_pin.sym} 210 260 0 0 {name=l25 sig_type=std_logic lab=X1P}
C {lab_pin.sym} 390 240 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {eplus_shift.sym} 500 250 0 0 {name=xsx1n}
C {lab_pin.sym} 410 240 0 0 {name=l27 sig_type=std_logic lab=BX1N}
C {lab_pin.sym} 410 260 0 0 {name=l28 sig_type=std_logic lab=X1N}
C {lab_pin.sym} 590 240 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {eplus_shift.sym} 700 250 0 0 {name=xsx2p}
C {lab_pin.sym} 610 240 0 0 {name=l30 sig_type=std_logic lab=BX2P}
C {lab_pin.sym} 610 260 0 0 {name=l31 sig_type=std_logic lab=X2P}
C {lab_pin.sym} 790 240 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {eplus_shift.sym} 900 250 0 0 {name=xsx2n}
C {lab_pin.sym} 810 240 0 0 {name=l33 sig_type=std_logic lab=BX2N}
C {lab_pin.sym} 810 260 0 0 {name=l34 sig_type=std_logic lab=X2N}
C {lab_pin.sym} 990 240 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {integrator_input.sym} 100 0 0 0 {name=xi1}
C {lab_pin.sym} 10 -30 0 0 {name=l36 sig_type=std_logic lab=BINP}
C {lab_pin.sym} 10 -10 0 0 {name=l37 sig_type=std_logic lab=BINN}
C {lab_pin.sym} 10 10 0 0 {name=l38 sig_type=std_logic lab=BX2P}
C {lab_pin.sym} 10 30 0 0 {name=l39 sig_type=std_logic lab=BX2N}
C {lab_pin.sym} 190 -30 0 1 {name=l40 sig_type=std_logic lab=X1P}
C {lab_pin.sym} 190 -10 0 1 {name=l41 sig_type=std_logic lab=X1N}
C {lab_pin.sym} 190 10 0 1 {name=l42 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 190 30 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {integrator.sym} 450 0 0 0 {name=xi2}
C {lab_pin.sym} 360 -30 0 0 {name=l44 sig_type=std_logic lab=BX1P}
C {lab_pin.sym} 360 -10 0 0 {name=l45 sig_type=std_logic lab=BX1N}
C {lab_pin.sym} 360 10 0 0 {name=l46 sig_type=std_logic lab=BX2P}
C {lab_pin.sym} 360 30 0 0 {name=l47 sig_type=std_logic lab=BX2N}
C {lab_pin.sym} 540 -30 0 1 {name=l48 sig_type=std_logic lab=X2P}
C {lab_pin.sym} 540 -10 0 1 {name=l49 sig_type=std_logic lab=X2N}
C {lab_pin.sym} 540 10 0 1 {name=l50 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 30 0 1 {name=l51 sig_type=std_logic lab=VSS}
T {integrator capacitors, 6.75 x 6.75 um units} 700 380 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 750 450 0 0 {name=C1P[19:0]
model=cap_cmim
spiceprefix=X
w=6.75e-6
l=6.75e-6
m=1
}
C {lab_pin.sym} 750 420 0 0 {name=l52 sig_type=std_logic lab=X1P}
C {lab_pin.sym} 750 480 0 0 {name=l53 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 850 450 0 0 {name=C1N[19:0]
model=cap_cmim
spiceprefix=X
w=6.75e-6
l=6.75e-6
m=1
}
C {lab_pin.sym} 850 420 0 0 {name=l54 sig_type=std_logic lab=X1N}
C {lab_pin.sym} 850 480 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 950 450 0 0 {name=C2P[7:0]
model=cap_cmim
spiceprefix=X
w=6.75e-6
l=6.75e-6
m=1
}
C {lab_pin.sym} 950 420 0 0 {name=l56 sig_type=std_logic lab=X2P}
C {lab_pin.sym} 950 480 0 0 {name=l57 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1050 450 0 0 {name=C2N[7:0]
model=cap_cmim
spiceprefix=X
w=6.75e-6
l=6.75e-6
m=1
}
C {lab_pin.sym} 1050 420 0 0 {name=l58 sig_type=std_logic lab=X2N}
C {lab_pin.sym} 1050 480 0 0 {name=l59 sig_type=std_logic lab=VSS}
C {antilog.sym} 1000 0 0 0 {name=xoutp}
C {lab_pin.sym} 910 -10 0 0 {name=l60 sig_type=std_logic lab=X2P}
C {lab_pin.sym} 1090 -10 0 1 {name=l61 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1090 10 0 1 {name=l62 sig_type=std_logic lab=VSS}
C {antilog.sym} 1000 100 0 0 {name=xoutn}
C {lab_pin.sym} 910 90 0 0 {name=l63 sig_type=std_logic lab=X2N}
C {lab_pin.sym} 1090 90 0 1 {name=l64 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1090 110 0 1 {name=l65 sig_type=std_logic lab=VSS}
