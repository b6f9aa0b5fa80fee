# The quad of quad_nx1_u2 without its guard ring
tl::cell quad_bare {
    tl::quad -nx 1 -units 2
}
