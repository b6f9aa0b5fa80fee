tl::cell mirror_n_1_1_1_1_1 {
    tl::guard [tl::mirror -type nmos -w 30000 -l 4000 -ng 2 -ratios {1 1 1 1 1} -units 4 -rows 2 -bulk VSS]
}
