tl::cell quad_nx1_u2 {
    tl::guard [tl::quad -nx 1 -units 2]
}
