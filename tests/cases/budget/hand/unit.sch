v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VDD sim_pinnumber=1}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q[3:0]
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 100 0 0 {model=sg13_hv_pmos
spiceprefix=X
w=40u
l=1u
ng=4
m=1
name=M[1:0]
}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {model=sg13_hv_nmos
spiceprefix=X
w=30u
l=4u
ng=2
m=1
name=K
}
