# Test input: a width just below zero.
set block tia
set instances {
    M1  {model sg13_lv_nmos w -0.001 l 0.13 ng 40}
}
