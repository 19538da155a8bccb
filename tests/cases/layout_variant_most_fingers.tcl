# Layout test variant: the most fingers and the widest, shortest resistors.
# M1/M2 in 64 fingers, M3/M4 in 32, M5/M6 in 8, M7 to M9 in 64, all of 1 um.
# RL1 and RL2 10 um wide and 1 um long, RF 2 um wide and 1 um long.
# Lengths and widths in um, w is the total over ng fingers. Not sized, so no predictions.

set block tia

set instances {
    M1   {model sg13_lv_nmos w 64 l 0.13 ng 64}
    M2   {model sg13_lv_nmos w 64 l 0.13 ng 64}
    M3   {model sg13_lv_nmos w 32 l 0.13 ng 32}
    M4   {model sg13_lv_nmos w 32 l 0.13 ng 32}
    M5   {model sg13_lv_nmos w 8 l 0.13 ng 8}
    M6   {model sg13_lv_nmos w 8 l 0.13 ng 8}
    M7   {model sg13_lv_nmos w 64 l 0.13 ng 64}
    M8   {model sg13_lv_nmos w 64 l 0.13 ng 64}
    M9   {model sg13_lv_nmos w 64 l 0.13 ng 64}
    MB   {model sg13_lv_nmos w 8 l 0.13 ng 2}
    MDN  {model sg13_lv_nmos w 1 l 0.13 ng 1}
    MPD  {model sg13_lv_pmos w 4 l 0.13 ng 1}
    MIN1 {model sg13_lv_nmos w 1 l 0.13 ng 1}
    MIP1 {model sg13_lv_pmos w 2 l 0.13 ng 1}
    MIN2 {model sg13_lv_nmos w 1 l 0.13 ng 1}
    MIP2 {model sg13_lv_pmos w 2 l 0.13 ng 1}
    RL1P {model rppd w 10 l 1 b 0 m 1}
    RL1N {model rppd w 10 l 1 b 0 m 1}
    RL2P {model rppd w 10 l 1 b 0 m 1}
    RL2N {model rppd w 10 l 1 b 0 m 1}
    RFP  {model rppd w 2 l 1 b 0 m 1}
    RFN  {model rppd w 2 l 1 b 0 m 1}
    RB   {model rppd w 1 l 23.6 b 0 m 1}
    CB   {model cap_cmim w 10 l 10 m 1}
}
