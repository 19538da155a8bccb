# Layout test variant: the largest devices, every MOS of M1 to M9 in its most fingers of 5 um.
# M9 in 8 fingers like M5/M6, which it feeds. RL1 and RL2 10 um wide, RF 2 um wide, all 60 um long.
# Lengths and widths in um, w is the total over ng fingers. Not sized, so no predictions.

set block tia

set instances {
    M1   {model sg13_lv_nmos w 320 l 0.13 ng 64}
    M2   {model sg13_lv_nmos w 320 l 0.13 ng 64}
    M3   {model sg13_lv_nmos w 160 l 0.13 ng 32}
    M4   {model sg13_lv_nmos w 160 l 0.13 ng 32}
    M5   {model sg13_lv_nmos w 40 l 0.13 ng 8}
    M6   {model sg13_lv_nmos w 40 l 0.13 ng 8}
    M7   {model sg13_lv_nmos w 320 l 0.13 ng 64}
    M8   {model sg13_lv_nmos w 320 l 0.13 ng 64}
    M9   {model sg13_lv_nmos w 40 l 0.13 ng 8}
    MB   {model sg13_lv_nmos w 8 l 0.13 ng 2}
    MDN  {model sg13_lv_nmos w 1 l 0.13 ng 1}
    MPD  {model sg13_lv_pmos w 4 l 0.13 ng 1}
    MIN1 {model sg13_lv_nmos w 1 l 0.13 ng 1}
    MIP1 {model sg13_lv_pmos w 2 l 0.13 ng 1}
    MIN2 {model sg13_lv_nmos w 1 l 0.13 ng 1}
    MIP2 {model sg13_lv_pmos w 2 l 0.13 ng 1}
    RL1P {model rppd w 10 l 60 b 0 m 1}
    RL1N {model rppd w 10 l 60 b 0 m 1}
    RL2P {model rppd w 10 l 60 b 0 m 1}
    RL2N {model rppd w 10 l 60 b 0 m 1}
    RFP  {model rppd w 2 l 60 b 0 m 1}
    RFN  {model rppd w 2 l 60 b 0 m 1}
    RB   {model rppd w 1 l 23.6 b 0 m 1}
    CB   {model cap_cmim w 10 l 10 m 1}
}
