# Test input: a misspelt model name.
set block tia
set instances {
    M1  {model sg13_lv_nmso w 160 l 0.13 ng 40}
}
