tl::cell quad_nx2_u4 {
    tl::guard [tl::quad -nx 2 -units 4]
}
