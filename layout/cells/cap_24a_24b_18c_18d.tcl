# The section's integrator capacitors: C1P = A, C1N = B (24 units each), C2P = C, C2N = D (18 each).
# A and B share the rows next to the dummy ring at the top and bottom, C and D the rows between.
# Mirror rows about the centre line swap A and B, and the two outer C-D rows swap C and D; the
# middle row holds as many C-C as D-D neighbours, so that C and D see the same wiring.
tl::cell cap_24a_24b_18c_18d {
    tl::caparray -w 8000 -l 8000 -map {
        ABBAABBAABBA
        DCCDDCCDDCCD
        BAABBAABBAAB
        CDDCCDDCDCCD
        ABBAABBAABBA
        CDDCCDDCCDDC
        BAABBAABBAAB
    }
}
