# Layout test variant: the sizes that bin/bharal size tia wrote for tests/cases/size_limits_high_gain.toml with 1 pF per input.
# Copied from its params file, without the predictions.
# Lengths and widths in um, w is the total over ng fingers.

set block tia

set instances {
    M1   {model sg13_lv_nmos w 88 l 0.13 ng 20}
    M2   {model sg13_lv_nmos w 88 l 0.13 ng 20}
    M3   {model sg13_lv_nmos w 57.6 l 0.13 ng 12}
    M4   {model sg13_lv_nmos w 57.6 l 0.13 ng 12}
    M5   {model sg13_lv_nmos w 0.9 l 0.35 ng 1}
    M6   {model sg13_lv_nmos w 0.9 l 0.35 ng 1}
    M7   {model sg13_lv_nmos w 78 l 0.13 ng 20}
    M8   {model sg13_lv_nmos w 35.1 l 0.13 ng 9}
    M9   {model sg13_lv_nmos w 1.8 l 0.13 ng 1}
    MB   {model sg13_lv_nmos w 8 l 0.13 ng 2}
    MDN  {model sg13_lv_nmos w 1 l 0.13 ng 1}
    MPD  {model sg13_lv_pmos w 4 l 0.13 ng 1}
    MIN1 {model sg13_lv_nmos w 1 l 0.13 ng 1}
    MIP1 {model sg13_lv_pmos w 2 l 0.13 ng 1}
    MIN2 {model sg13_lv_nmos w 1 l 0.13 ng 1}
    MIP2 {model sg13_lv_pmos w 2 l 0.13 ng 1}
    RL1P {model rppd w 1.5 l 6 b 0 m 1}
    RL1N {model rppd w 1.5 l 6 b 0 m 1}
    RL2P {model rppd w 1 l 6.9 b 0 m 1}
    RL2N {model rppd w 1 l 6.9 b 0 m 1}
    RFP  {model rppd w 1 l 11.7 b 0 m 1}
    RFN  {model rppd w 1 l 11.7 b 0 m 1}
    RB   {model rppd w 1 l 23.6 b 0 m 1}
    CB   {model cap_cmim w 10 l 10 m 1}
}
