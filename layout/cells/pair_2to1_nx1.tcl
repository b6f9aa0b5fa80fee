tl::cell pair_2to1_nx1 {
    tl::guard [tl::pair -nx 1 -units {2 1}]
}
