v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=B sim_pinnumber=1}
C {iopin.sym} -400 -280 0 0 {name=p2 lab=U sim_pinnumber=2}
C {iopin.sym} -400 -260 0 0 {name=p3 lab=VSS sim_pinnumber=3}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=QL[63:0]
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=B}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=B}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=U}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
