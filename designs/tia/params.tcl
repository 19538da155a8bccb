# Hand-sized for the first cut: chosen from the plan's budget as the design review corrected it,
# and checked with ngspice runs of the schematic at the 15 corner points, not written by the sizer.
# The sizer replaces this file in a later issue. Lengths and widths in um, w is the total over ng fingers.

set block tia

set instances {
    M1   {model sg13_lv_nmos w 160 l 0.13 ng 40}
    M2   {model sg13_lv_nmos w 160 l 0.13 ng 40}
    M3   {model sg13_lv_nmos w 80 l 0.13 ng 20}
    M4   {model sg13_lv_nmos w 80 l 0.13 ng 20}
    M5   {model sg13_lv_nmos w 2 l 0.13 ng 1}
    M6   {model sg13_lv_nmos w 2 l 0.13 ng 1}
    M7   {model sg13_lv_nmos w 76 l 0.13 ng 19}
    M8   {model sg13_lv_nmos w 52 l 0.13 ng 13}
    M9   {model sg13_lv_nmos w 1 l 0.13 ng 1}
    MB   {model sg13_lv_nmos w 4 l 0.13 ng 1}
    MDN  {model sg13_lv_nmos w 1 l 0.13 ng 1}
    MPD  {model sg13_lv_pmos w 4 l 0.13 ng 1}
    MIN1 {model sg13_lv_nmos w 1 l 0.13 ng 1}
    MIP1 {model sg13_lv_pmos w 2 l 0.13 ng 1}
    MIN2 {model sg13_lv_nmos w 1 l 0.13 ng 1}
    MIP2 {model sg13_lv_pmos w 2 l 0.13 ng 1}
    RL1P {model rppd w 6 l 5.8 b 0 m 1}
    RL1N {model rppd w 6 l 5.8 b 0 m 1}
    RL2P {model rppd w 4 l 6.0 b 0 m 1}
    RL2N {model rppd w 4 l 6.0 b 0 m 1}
    RFP  {model rppd w 1 l 7.8 b 0 m 1}
    RFN  {model rppd w 1 l 7.8 b 0 m 1}
    RB   {model rppd w 1 l 10 b 0 m 1}
    CB   {model cap_cmim w 10 l 10 m 1}
}
