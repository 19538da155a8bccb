# Layout test case: the sizes of the design committed at 0c24abb, whose input pair's outer units
# are narrow enough that the generator moves their Metal3 jogs out.
# Lengths and widths in um, w is the total over ng fingers.

set block tia

set instances {
    M1   {model sg13_lv_nmos w 32 l 0.13 ng 8}
    M2   {model sg13_lv_nmos w 32 l 0.13 ng 8}
    M3   {model sg13_lv_nmos w 13.2 l 0.13 ng 4}
    M4   {model sg13_lv_nmos w 13.2 l 0.13 ng 4}
    M5   {model sg13_lv_nmos w 0.5 l 0.2 ng 1}
    M6   {model sg13_lv_nmos w 0.5 l 0.2 ng 1}
    M7   {model sg13_lv_nmos w 40 l 0.13 ng 10}
    M8   {model sg13_lv_nmos w 30.4 l 0.13 ng 8}
    M9   {model sg13_lv_nmos w 1.2 l 0.13 ng 1}
    MB   {model sg13_lv_nmos w 8 l 0.13 ng 2}
    MDN  {model sg13_lv_nmos w 1 l 0.13 ng 1}
    MPD  {model sg13_lv_pmos w 4 l 0.13 ng 1}
    MIN1 {model sg13_lv_nmos w 1 l 0.13 ng 1}
    MIP1 {model sg13_lv_pmos w 2 l 0.13 ng 1}
    MIN2 {model sg13_lv_nmos w 1 l 0.13 ng 1}
    MIP2 {model sg13_lv_pmos w 2 l 0.13 ng 1}
    RL1P {model rppd w 1 l 5.45 b 0 m 1}
    RL1N {model rppd w 1 l 5.45 b 0 m 1}
    RL2P {model rppd w 1 l 8.15 b 0 m 1}
    RL2N {model rppd w 1 l 8.15 b 0 m 1}
    RFP  {model rppd w 1 l 8.55 b 0 m 1}
    RFN  {model rppd w 1 l 8.55 b 0 m 1}
    RB   {model rppd w 1 l 23.6 b 0 m 1}
    CB   {model cap_cmim w 10 l 10 m 1}
}
