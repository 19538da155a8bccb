# Test input: a finger count that is not a whole number.
set block tia
set instances {
    M1  {model sg13_lv_nmos w 160 l 0.13 ng 40.5}
}
