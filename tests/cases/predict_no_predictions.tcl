# Sizes without predictions.

set block tia

set instances {
    M1 {model sg13_lv_nmos w 160 l 0.13 ng 40}
}
