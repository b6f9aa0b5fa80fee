tl::cell pair_1to1_nx2_u2 {
    tl::guard [tl::pair -nx 2 -units {2 2}]
}
