# Layout test variant: a large design with tails of up to 64 fingers.
# Input pair 160 um in 32 fingers of 5 um, core 60 um in 12 fingers, M7 and M8 in 64 fingers,
# M5/M6 4 um in 2, M9 20 um in 8, loads 3 um wide and about 5 um long, RF 2 um wide.
# Lengths and widths in um, w is the total over ng fingers. Not sized, so no predictions.

set block tia

set instances {
    M1   {model sg13_lv_nmos w 160 l 0.13 ng 32}
    M2   {model sg13_lv_nmos w 160 l 0.13 ng 32}
    M3   {model sg13_lv_nmos w 60 l 0.13 ng 12}
    M4   {model sg13_lv_nmos w 60 l 0.13 ng 12}
    M5   {model sg13_lv_nmos w 4 l 0.13 ng 2}
    M6   {model sg13_lv_nmos w 4 l 0.13 ng 2}
    M7   {model sg13_lv_nmos w 320 l 0.13 ng 64}
    M8   {model sg13_lv_nmos w 192 l 0.13 ng 64}
    M9   {model sg13_lv_nmos w 20 l 0.13 ng 8}
    MB   {model sg13_lv_nmos w 8 l 0.13 ng 2}
    MDN  {model sg13_lv_nmos w 1 l 0.13 ng 1}
    MPD  {model sg13_lv_pmos w 4 l 0.13 ng 1}
    MIN1 {model sg13_lv_nmos w 1 l 0.13 ng 1}
    MIP1 {model sg13_lv_pmos w 2 l 0.13 ng 1}
    MIN2 {model sg13_lv_nmos w 1 l 0.13 ng 1}
    MIP2 {model sg13_lv_pmos w 2 l 0.13 ng 1}
    RL1P {model rppd w 3 l 5 b 0 m 1}
    RL1N {model rppd w 3 l 5 b 0 m 1}
    RL2P {model rppd w 3 l 4.95 b 0 m 1}
    RL2N {model rppd w 3 l 4.95 b 0 m 1}
    RFP  {model rppd w 2 l 16.7 b 0 m 1}
    RFN  {model rppd w 2 l 16.7 b 0 m 1}
    RB   {model rppd w 1 l 23.6 b 0 m 1}
    CB   {model cap_cmim w 10 l 10 m 1}
}
