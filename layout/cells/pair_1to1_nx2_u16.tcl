# The section's connection pair at its size, emitters on the ring's net
tl::cell pair_1to1_nx2_u16 {
    tl::guard [tl::pair -nx 2 -units {16 16} -rows 2 -nets {CP CN VSS}]
}
