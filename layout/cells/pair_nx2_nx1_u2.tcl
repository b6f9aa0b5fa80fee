tl::cell pair_nx2_nx1_u2 {
    tl::guard [tl::pair -nx {2 1} -units {2 2}]
}
