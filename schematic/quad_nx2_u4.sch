v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 20 -60 20 -30 {lab=CA}
N 20 30 20 60 {lab=EA}
N 20 0 80 0 {lab=VSS}
N 220 -60 220 -30 {lab=CA}
N 220 30 220 60 {lab=EA}
N 220 0 280 0 {lab=VSS}
N 420 -60 420 -30 {lab=CA}
N 420 30 420 60 {lab=EA}
N 420 0 480 0 {lab=VSS}
N 620 -60 620 -30 {lab=CA}
N 620 30 620 60 {lab=EA}
N 620 0 680 0 {lab=VSS}
N 20 140 20 170 {lab=CB}
N 20 230 20 260 {lab=EB}
N 20 200 80 200 {lab=VSS}
N 220 140 220 170 {lab=CB}
N 220 230 220 260 {lab=EB}
N 220 200 280 200 {lab=VSS}
N 420 140 420 170 {lab=CB}
N 420 230 420 260 {lab=EB}
N 420 200 480 200 {lab=VSS}
N 620 140 620 170 {lab=CB}
N 620 230 620 260 {lab=EB}
N 620 200 680 200 {lab=VSS}
N 20 340 20 370 {lab=CC}
N 20 430 20 460 {lab=EC}
N 20 400 80 400 {lab=VSS}
N 220 340 220 370 {lab=CC}
N 220 430 220 460 {lab=EC}
N 220 400 280 400 {lab=VSS}
N 420 340 420 370 {lab=CC}
N 420 430 420 460 {lab=EC}
N 420 400 480 400 {lab=VSS}
N 620 340 620 370 {lab=CC}
N 620 430 620 460 {lab=EC}
N 620 400 680 400 {lab=VSS}
N 20 540 20 570 {lab=CD}
N 20 630 20 660 {lab=ED}
N 20 600 80 600 {lab=VSS}
N 220 540 220 570 {lab=CD}
N 220 630 220 660 {lab=ED}
N 220 600 280 600 {lab=VSS}
N 420 540 420 570 {lab=CD}
N 420 630 420 660 {lab=ED}
N 420 600 480 600 {lab=VSS}
N 620 540 620 570 {lab=CD}
N 620 630 620 660 {lab=ED}
N 620 600 680 600 {lab=VSS}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=QA1
model=npn13G2
spiceprefix=X
Nx=2
}
C {lab_pin.sym} 20 -60 0 0 {name=l1 sig_type=std_logic lab=CA}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=BA}
C {lab_pin.sym} 20 60 0 0 {name=l3 sig_type=std_logic lab=EA}
C {lab_pin.sym} 80 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 200 0 0 0 {name=QA2
model=npn13G2
spiceprefix=X
Nx=2
}
C {lab_pin.sym} 220 -60 0 0 {name=l5 sig_type=std_logic lab=CA}
C {lab_pin.sym} 180 0 0 0 {name=l6 sig_type=std_logic lab=BA}
C {lab_pin.sym} 220 60 0 0 {name=l7 sig_type=std_logic lab=EA}
C {lab_pin.sym} 280 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 400 0 0 0 {name=QA3
model=npn13G2
spiceprefix=X
Nx=2
}
C {lab_pin.sym} 420 -60 0 0 {name=l9 sig_type=std_logic lab=CA}
C {lab_pin.sym} 380 0 0 0 {name=l10 sig_type=std_logic lab=BA}
C {lab_pin.sym} 420 60 0 0 {name=l11 sig_type=std_logic lab=EA}
C {lab_pin.sym} 480 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 600 0 0 0 {name=QA4
model=npn13G2
spiceprefix=X
Nx=2
}
C {lab_pin.sym} 620 -60 0 0 {name=l13 sig_type=std_logic lab=CA}
C {lab_pin.sym} 580 0 0 0 {name=l14 sig_type=std_logic lab=BA}
C {lab_pin.sym} 620 60 0 0 {name=l15 sig_type=std_logic lab=EA}
C {lab_pin.sym} 680 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 0 200 0 0 {name=QB1
model=npn13G2
spiceprefix=X
Nx=2
}
C {lab_pin.sym} 20 140 0 0 {name=l17 sig_type=std_logic lab=CB}
C {lab_pin.sym} -20 200 0 0 {name=l18 sig_type=std_logic lab=BB}
C {lab_pin.sym} 20 260 0 0 {name=l19 sig_type=std_logic lab=EB}
C {lab_pin.sym} 80 200 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 200 200 0 0 {name=QB2
model=npn13G2
spiceprefix=X
Nx=2
}
C {lab_pin.sym} 220 140 0 0 {name=l21 sig_type=std_logic lab=CB}
C {lab_pin.sym} 180 200 0 0 {name=l22 sig_type=std_logic lab=BB}
C {lab_pin.sym} 220 260 0 0 {name=l23 sig_type=std_logic lab=EB}
C {lab_pin.sym} 280 200 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 400 200 0 0 {name=QB3
model=npn13G2
spiceprefix=X
Nx=2
}
C {lab_pin.sym} 420 140 0 0 {name=l25 sig_type=std_logic lab=CB}
C {lab_pin.sym} 380 200 0 0 {name=l26 sig_type=std_logic lab=BB}
C {lab_pin.sym} 420 260 0 0 {name=l27 sig_type=std_logic lab=EB}
C {lab_pin.sym} 480 200 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 600 200 0 0 {name=QB4
model=npn13G2
spiceprefix=X
Nx=2
}
C {lab_pin.sym} 620 140 0 0 {name=l29 sig_type=std_logic lab=CB}
C {lab_pin.sym} 580 200 0 0 {name=l30 sig_type=std_logic lab=BB}
C {lab_pin.sym} 620 260 0 0 {name=l31 sig_type=std_logic lab=EB}
C {lab_pin.sym} 680 200 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 0 400 0 0 {name=QC1
model=npn13G2
spiceprefix=X
Nx=2
}
C {lab_pin.sym} 20 340 0 0 {name=l33 sig_type=std_logic lab=CC}
C {lab_pin.sym} -20 400 0 0 {name=l34 sig_type=std_logic lab=BC}
C {lab_pin.sym} 20 460 0 0 {name=l35 sig_type=std_logic lab=EC}
C {lab_pin.sym} 80 400 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 200 400 0 0 {name=QC2
model=npn13G2
spiceprefix=X
Nx=2
}
C {lab_pin.sym} 220 340 0 0 {name=l37 sig_type=std_logic lab=CC}
C {lab_pin.sym} 180 400 0 0 {name=l38 sig_type=std_logic lab=BC}
C {lab_pin.sym} 220 460 0 0 {name=l39 sig_type=std_logic lab=EC}
C {lab_pin.sym} 280 400 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 400 400 0 0 {name=QC3
model=npn13G2
spiceprefix=X
Nx=2
}
C {lab_pin.sym} 420 340 0 0 {name=l41 sig_type=std_logic lab=CC}
C {lab_pin.sym} 380 400 0 0 {name=l42 sig_type=std_logic lab=BC}
C {lab_pin.sym} 420 460 0 0 {name=l43 sig_type=std_logic lab=EC}
C {lab_pin.sym} 480 400 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 600 400 0 0 {name=QC4
model=npn13G2
spiceprefix=X
Nx=2
}
C {lab_pin.sym} 620 340 0 0 {name=l45 sig_type=std_logic lab=CC}
C {lab_pin.sym} 580 400 0 0 {name=l46 sig_type=std_logic lab=BC}
C {lab_pin.sym} 620 460 0 0 {name=l47 sig_type=std_logic lab=EC}
C {lab_pin.sym} 680 400 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 0 600 0 0 {name=QD1
model=npn13G2
spiceprefix=X
Nx=2
}
C {lab_pin.sym} 20 540 0 0 {name=l49 sig_type=std_logic lab=CD}
C {lab_pin.sym} -20 600 0 0 {name=l50 sig_type=std_logic lab=BD}
C {lab_pin.sym} 20 660 0 0 {name=l51 sig_type=std_logic lab=ED}
C {lab_pin.sym} 80 600 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 200 600 0 0 {name=QD2
model=npn13G2
spiceprefix=X
Nx=2
}
C {lab_pin.sym} 220 540 0 0 {name=l53 sig_type=std_logic lab=CD}
C {lab_pin.sym} 180 600 0 0 {name=l54 sig_type=std_logic lab=BD}
C {lab_pin.sym} 220 660 0 0 {name=l55 sig_type=std_logic lab=ED}
C {lab_pin.sym} 280 600 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 400 600 0 0 {name=QD3
model=npn13G2
spiceprefix=X
Nx=2
}
C {lab_pin.sym} 420 540 0 0 {name=l57 sig_type=std_logic lab=CD}
C {lab_pin.sym} 380 600 0 0 {name=l58 sig_type=std_logic lab=BD}
C {lab_pin.sym} 420 660 0 0 {name=l59 sig_type=std_logic lab=ED}
C {lab_pin.sym} 480 600 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 600 600 0 0 {name=QD4
model=npn13G2
spiceprefix=X
Nx=2
}
C {lab_pin.sym} 620 540 0 0 {name=l61 sig_type=std_logic lab=CD}
C {lab_pin.sym} 580 600 0 0 {name=l62 sig_type=std_logic lab=BD}
C {lab_pin.sym} 620 660 0 0 {name=l63 sig_type=std_logic lab=ED}
C {lab_pin.sym} 680 600 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {iopin.sym} -220 -60 0 0 {name=p1 lab=CA sim_pinnumber=1}
C {iopin.sym} -220 -20 0 0 {name=p2 lab=CB sim_pinnumber=2}
C {iopin.sym} -220 20 0 0 {name=p3 lab=CC sim_pinnumber=3}
C {iopin.sym} -220 60 0 0 {name=p4 lab=CD sim_pinnumber=4}
C {iopin.sym} -220 100 0 0 {name=p5 lab=BA sim_pinnumber=5}
C {iopin.sym} -220 140 0 0 {name=p6 lab=BB sim_pinnumber=6}
C {iopin.sym} -220 180 0 0 {name=p7 lab=BC sim_pinnumber=7}
C {iopin.sym} -220 220 0 0 {name=p8 lab=BD sim_pinnumber=8}
C {iopin.sym} -220 260 0 0 {name=p9 lab=EA sim_pinnumber=9}
C {iopin.sym} -220 300 0 0 {name=p10 lab=EB sim_pinnumber=10}
C {iopin.sym} -220 340 0 0 {name=p11 lab=EC sim_pinnumber=11}
C {iopin.sym} -220 380 0 0 {name=p12 lab=ED sim_pinnumber=12}
C {iopin.sym} -220 420 0 0 {name=p13 lab=VSS sim_pinnumber=13}
