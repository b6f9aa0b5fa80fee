* one unit each of the section sources, a sink and a capacitor
.subckt mixed A B S VSS
XM1 A A S S sg13_hv_pmos w=40u l=2u ng=4 m=1
XM2 B A VSS VSS sg13_hv_nmos w=30u l=4u ng=2 m=1
XC1 A VSS cap_cmim w=8.0e-6 l=8.0e-6 m=1
.ends
