tl::cell mirror_p_1_1_1_1_1_1_1_1 {
    tl::guard [tl::mirror -type pmos -w 40000 -l 2000 -ng 4 -ratios {1 1 1 1 1 1 1 1} -units 4 -rows 2]
}
