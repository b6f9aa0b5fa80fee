* a draw in another form than the kit's
.subckt npn13G2 c b e bn
.param Nx=1 mm_ok=1
.param qarea='agauss(1, 0.1, 1)'
Qnpn13G2 c b e bn npn13G2_NX_vbic area=qarea
.ends npn13G2
