# Layout test variant: shaped like a sizing for a 1 pF source.
# M1/M2 96 um at 0.25 um in 24 fingers, M3/M4 40 um at 0.2 um in 10, M5/M6 2 um at 0.2 um,
# M7 120 um in 30, M8 90 um in 24 (3.75 um fingers, off the 0.5 um grid), M9 4 um in 1,
# RL1 2 x 8 um, RL2 2 x 4.6 um, RF 1 x 12 um.
# Lengths and widths in um, w is the total over ng fingers. Not sized, so no predictions.

set block tia

set instances {
    M1   {model sg13_lv_nmos w 96 l 0.25 ng 24}
    M2   {model sg13_lv_nmos w 96 l 0.25 ng 24}
    M3   {model sg13_lv_nmos w 40 l 0.2 ng 10}
    M4   {model sg13_lv_nmos w 40 l 0.2 ng 10}
    M5   {model sg13_lv_nmos w 2 l 0.2 ng 1}
    M6   {model sg13_lv_nmos w 2 l 0.2 ng 1}
    M7   {model sg13_lv_nmos w 120 l 0.13 ng 30}
    M8   {model sg13_lv_nmos w 90 l 0.13 ng 24}
    M9   {model sg13_lv_nmos w 4 l 0.13 ng 1}
    MB   {model sg13_lv_nmos w 8 l 0.13 ng 2}
    MDN  {model sg13_lv_nmos w 1 l 0.13 ng 1}
    MPD  {model sg13_lv_pmos w 4 l 0.13 ng 1}
    MIN1 {model sg13_lv_nmos w 1 l 0.13 ng 1}
    MIP1 {model sg13_lv_pmos w 2 l 0.13 ng 1}
    MIN2 {model sg13_lv_nmos w 1 l 0.13 ng 1}
    MIP2 {model sg13_lv_pmos w 2 l 0.13 ng 1}
    RL1P {model rppd w 2 l 8 b 0 m 1}
    RL1N {model rppd w 2 l 8 b 0 m 1}
    RL2P {model rppd w 2 l 4.6 b 0 m 1}
    RL2N {model rppd w 2 l 4.6 b 0 m 1}
    RFP  {model rppd w 1 l 12 b 0 m 1}
    RFN  {model rppd w 1 l 12 b 0 m 1}
    RB   {model rppd w 1 l 23.6 b 0 m 1}
    CB   {model cap_cmim w 10 l 10 m 1}
}
