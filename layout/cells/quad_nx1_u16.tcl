# The section's Nx = 1 quads at their size, with emitters A and C on the ring's net
tl::cell quad_nx1_u16 {
    tl::guard [tl::quad -nx 1 -units 16 -rows 4 -nets {A {E VSS} C {E VSS}}]
}
