v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C_A[7:0]
model=cap_cmim
spiceprefix=X
w=8.0e-6
l=8.0e-6
m=1
}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=TA}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=BOT}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=C_B[7:0]
model=cap_cmim
spiceprefix=X
w=8.0e-6
l=8.0e-6
m=1
}
C {lab_pin.sym} 200 -30 0 0 {name=l3 sig_type=std_logic lab=TB}
C {lab_pin.sym} 200 30 0 0 {name=l4 sig_type=std_logic lab=BOT}
C {iopin.sym} -220 -60 0 0 {name=p1 lab=TA sim_pinnumber=1}
C {iopin.sym} -220 -20 0 0 {name=p2 lab=TB sim_pinnumber=2}
C {iopin.sym} -220 20 0 0 {name=p3 lab=BOT sim_pinnumber=3}
T {cap_cmim units 8 x 8 um, 1:1; the layout's dummy ring is left out (LVS drops shorted dummies)} -220 -140 0 0 0.3 0.3 {}
