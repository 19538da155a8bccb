# Test input: a width with a unit where a number belongs.
set block tia
set instances {
    M1  {model sg13_lv_nmos w 160um l 0.13 ng 40}
}
