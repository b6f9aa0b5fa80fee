* guard_mos: npn13G2 devices that the GDS does not hold
.subckt guard_mos D S VSS
XQ1 D S VSS VSS npn13g2 nx=1
.ends guard_mos
