# Two-row quad with the first two units of the lower row swapped: A and B sit a quarter pitch off
set nets {}
foreach name {A B C D} {
    dict set nets $name [dict create C C$name B B$name E E$name]
}
tl::cell quad_rows_swapped {
    tl::guard [tl::hbt_rows {{dummy B A C D D C B A dummy} {dummy C D A B B A D C dummy}} $nets {A 1 B 1 C 1 D 1}]
}
