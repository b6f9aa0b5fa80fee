tl::cell mirror_n_1_3_5 {
    tl::guard [tl::mirror -type nmos -w 30000 -l 4000 -ng 2 -ratios {1 3 5} -units 2 -rows 2 -nets {REF OUT1 OUT2 VSS} -bulk VSS]
}
