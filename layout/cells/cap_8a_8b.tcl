# 1:1 pair of 8 units each; mirror rows swap A and B
tl::cell cap_8a_8b {
    tl::caparray -w 8000 -l 8000 -map {ABBA BAAB ABBA BAAB}
}
