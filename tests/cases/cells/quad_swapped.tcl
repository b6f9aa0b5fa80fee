# Quad row with the last two units swapped, so A and B sit half a pitch off the centre
set nets {}
foreach name {A B C D} {
    dict set nets $name [dict create C C$name B B$name E E$name]
}
tl::cell quad_swapped {
    tl::guard [tl::hbt_rows {{dummy A B C D D C A B dummy}} $nets {A 1 B 1 C 1 D 1}]
}
