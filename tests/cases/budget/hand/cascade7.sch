v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VDD sim_pinnumber=1}
C {unit.sym} 0 100 0 0 {name=xbias}
C {lab_pin.sym} -90 100 0 0 {name=l100 sig_type=std_logic lab=VSS}
C {unit.sym} 0 200 0 0 {name=xinp}
C {lab_pin.sym} -90 200 0 0 {name=l200 sig_type=std_logic lab=VSS}
C {unit.sym} 0 300 0 0 {name=xinn}
C {lab_pin.sym} -90 300 0 0 {name=l300 sig_type=std_logic lab=VSS}
C {unit.sym} 0 400 0 0 {name=xsinp0}
C {lab_pin.sym} -90 400 0 0 {name=l400 sig_type=std_logic lab=VSS}
C {unit.sym} 0 500 0 0 {name=xsinn0}
C {lab_pin.sym} -90 500 0 0 {name=l500 sig_type=std_logic lab=VSS}
C {unit.sym} 200 400 0 0 {name=xsinp1}
C {lab_pin.sym} 110 400 0 0 {name=l450 sig_type=std_logic lab=VSS}
C {unit.sym} 200 500 0 0 {name=xsinn1}
C {lab_pin.sym} 110 500 0 0 {name=l550 sig_type=std_logic lab=VSS}
C {unit.sym} 0 600 0 0 {name=xpole}
C {lab_pin.sym} -90 600 0 0 {name=l600 sig_type=std_logic lab=VSS}
C {unit.sym} 0 700 0 0 {name=xlow}
C {lab_pin.sym} -90 700 0 0 {name=l700 sig_type=std_logic lab=VSS}
C {unit.sym} 0 800 0 0 {name=xmiddle}
C {lab_pin.sym} -90 800 0 0 {name=l800 sig_type=std_logic lab=VSS}
C {unit.sym} 0 900 0 0 {name=xhigh}
C {lab_pin.sym} -90 900 0 0 {name=l900 sig_type=std_logic lab=VSS}
C {unit.sym} 0 1000 0 0 {name=xoutp}
C {lab_pin.sym} -90 1000 0 0 {name=l1000 sig_type=std_logic lab=VSS}
C {unit.sym} 0 1100 0 0 {name=xoutn}
C {lab_pin.sym} -90 1100 0 0 {name=l1100 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 1200 0 0 {name=CPP[1:0]
model=cap_cmim
spiceprefix=X
w=8.2e-6
l=8.2e-6
m=1
}
C {sg13g2_pr/cap_cmim.sym} 0 1300 0 0 {name=CPN[1:0]
model=cap_cmim
spiceprefix=X
w=8.2e-6
l=8.2e-6
m=1
}
C {sg13g2_pr/cap_cmim.sym} 0 1400 0 0 {name=CL1P
model=cap_cmim
spiceprefix=X
w=8.2e-6
l=8.2e-6
m=1
}
C {sg13g2_pr/cap_cmim.sym} 0 1500 0 0 {name=CL1N
model=cap_cmim
spiceprefix=X
w=8.2e-6
l=8.2e-6
m=1
}
C {sg13g2_pr/cap_cmim.sym} 0 1600 0 0 {name=CL2P
model=cap_cmim
spiceprefix=X
w=8.2e-6
l=8.2e-6
m=1
}
C {sg13g2_pr/cap_cmim.sym} 0 1700 0 0 {name=CL2N
model=cap_cmim
spiceprefix=X
w=8.2e-6
l=8.2e-6
m=1
}
C {sg13g2_pr/cap_cmim.sym} 0 1800 0 0 {name=CMA[1:0]
model=cap_cmim
spiceprefix=X
w=8.2e-6
l=8.2e-6
m=1
}
C {sg13g2_pr/cap_cmim.sym} 0 1900 0 0 {name=CHA
model=cap_cmim
spiceprefix=X
w=8.2e-6
l=8.2e-6
m=1
}
