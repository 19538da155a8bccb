# Layout test variant: a wide core tail, M8 256 um in 64 fingers of 4 um.
# About the widest M8 that the committed core takes. Its TAIL2 riser moves right within M8 to clear
# M6's jog. Every other size is that of the design committed at 342e8be.
# Lengths and widths in um, w is the total over ng fingers. Not sized, so no predictions.

set block tia

set instances {
    M1   {model sg13_lv_nmos w 32 l 0.13 ng 16}
    M2   {model sg13_lv_nmos w 32 l 0.13 ng 16}
    M3   {model sg13_lv_nmos w 16 l 0.13 ng 4}
    M4   {model sg13_lv_nmos w 16 l 0.13 ng 4}
    M5   {model sg13_lv_nmos w 1 l 0.13 ng 1}
    M6   {model sg13_lv_nmos w 1 l 0.13 ng 1}
    M7   {model sg13_lv_nmos w 44 l 0.13 ng 11}
    M8   {model sg13_lv_nmos w 256 l 0.13 ng 64}
    M9   {model sg13_lv_nmos w 1.5 l 0.13 ng 1}
    MB   {model sg13_lv_nmos w 8 l 0.13 ng 2}
    MDN  {model sg13_lv_nmos w 1 l 0.13 ng 1}
    MPD  {model sg13_lv_pmos w 4 l 0.13 ng 1}
    MIN1 {model sg13_lv_nmos w 1 l 0.13 ng 1}
    MIP1 {model sg13_lv_pmos w 2 l 0.13 ng 1}
    MIN2 {model sg13_lv_nmos w 1 l 0.13 ng 1}
    MIP2 {model sg13_lv_pmos w 2 l 0.13 ng 1}
    RL1P {model rppd w 1 l 5.4 b 0 m 1}
    RL1N {model rppd w 1 l 5.4 b 0 m 1}
    RL2P {model rppd w 1 l 9.25 b 0 m 1}
    RL2N {model rppd w 1 l 9.25 b 0 m 1}
    RFP  {model rppd w 1 l 8.35 b 0 m 1}
    RFN  {model rppd w 1 l 8.35 b 0 m 1}
    RB   {model rppd w 1 l 23.6 b 0 m 1}
    CB   {model cap_cmim w 10 l 10 m 1}
}
