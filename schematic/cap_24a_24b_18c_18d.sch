v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C_A[23:0]
model=cap_cmim
spiceprefix=X
w=8.0e-6
l=8.0e-6
m=1
}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=TA}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=BOT}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=C_B[23:0]
model=cap_cmim
spiceprefix=X
w=8.0e-6
l=8.0e-6
m=1
}
C {lab_pin.sym} 200 -30 0 0 {name=l3 sig_type=std_logic lab=TB}
C {lab_pin.sym} 200 30 0 0 {name=l4 sig_type=std_logic lab=BOT}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=C_C[17:0]
model=cap_cmim
spiceprefix=X
w=8.0e-6
l=8.0e-6
m=1
}
C {lab_pin.sym} 400 -30 0 0 {name=l5 sig_type=std_logic lab=TC}
C {lab_pin.sym} 400 30 0 0 {name=l6 sig_type=std_logic lab=BOT}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=C_D[17:0]
model=cap_cmim
spiceprefix=X
w=8.0e-6
l=8.0e-6
m=1
}
C {lab_pin.sym} 600 -30 0 0 {name=l7 sig_type=std_logic lab=TD}
C {lab_pin.sym} 600 30 0 0 {name=l8 sig_type=std_logic lab=BOT}
C {iopin.sym} -220 -60 0 0 {name=p1 lab=TA sim_pinnumber=1}
C {iopin.sym} -220 -20 0 0 {name=p2 lab=TB sim_pinnumber=2}
C {iopin.sym} -220 20 0 0 {name=p3 lab=TC sim_pinnumber=3}
C {iopin.sym} -220 60 0 0 {name=p4 lab=TD sim_pinnumber=4}
C {iopin.sym} -220 100 0 0 {name=p5 lab=BOT sim_pinnumber=5}
T {integrator capacitors C1P = A, C1N = B, C2P = C, C2N = D; cap_cmim units 8 x 8 um; the layout's dummy ring is left out (LVS drops shorted dummies)} -220 -140 0 0 0.3 0.3 {}
