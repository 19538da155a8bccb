# Layout test variant: the sizes that bin/bharal size tia wrote for tests/cases/size_limits_high_gain.toml with 1 pF per input.
# Copied from its params file, without the predictions.
# Lengths and widths in um, w is the total over ng fingers.

set block tia

set instances {
    M1   {model sg13_lv_nmos w 126 l 0.13 ng 28}
    M2   {model sg13_lv_nmos w 126 l 0.13 ng 28}
    M3   {model sg13_lv_nmos w 101.2 l 0.13 ng 22}
    M4   {model sg13_lv_nmos w 101.2 l 0.13 ng 22}
    M5   {model sg13_lv_nmos w 1.5 l 0.35 ng 1}
    M6   {model sg13_lv_nmos w 1.5 l 0.35 ng 1}
    M7   {model sg13_lv_nmos w 140.4 l 0.13 ng 36}
    M8   {model sg13_lv_nmos w 68 l 0.13 ng 17}
    M9   {model sg13_lv_nmos w 3.2 l 0.13 ng 1}
    MB   {model sg13_lv_nmos w 8 l 0.13 ng 2}
    MDN  {model sg13_lv_nmos w 1 l 0.13 ng 1}
    MPD  {model sg13_lv_pmos w 4 l 0.13 ng 1}
    MIN1 {model sg13_lv_nmos w 1 l 0.13 ng 1}
    MIP1 {model sg13_lv_pmos w 2 l 0.13 ng 1}
    MIN2 {model sg13_lv_nmos w 1 l 0.13 ng 1}
    MIP2 {model sg13_lv_pmos w 2 l 0.13 ng 1}
    RL1P {model rppd w 2.5 l 5.4 b 0 m 1}
    RL1N {model rppd w 2.5 l 5.4 b 0 m 1}
    RL2P {model rppd w 1.5 l 5.35 b 0 m 1}
    RL2N {model rppd w 1.5 l 5.35 b 0 m 1}
    RFP  {model rppd w 1 l 11.65 b 0 m 1}
    RFN  {model rppd w 1 l 11.65 b 0 m 1}
    RB   {model rppd w 1 l 23.6 b 0 m 1}
    CB   {model cap_cmim w 10 l 10 m 1}
}
