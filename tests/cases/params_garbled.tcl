# Test input: the instances list is never closed.
set block tia
set instances {
    M1  {model sg13_lv_nmos w 160 l 0.13 ng 40}
    MPD {model sg13_lv_pmos w 4 l 0.13 ng 1
