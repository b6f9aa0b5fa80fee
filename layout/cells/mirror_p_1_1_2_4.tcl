tl::cell mirror_p_1_1_2_4 {
    tl::guard [tl::mirror -type pmos -w 10000 -l 2000 -ng 2 -ratios {1 1 2 4} -units 2 -rows 2]
}
