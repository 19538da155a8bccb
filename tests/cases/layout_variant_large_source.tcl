# Layout test variant: the sizes that bin/bharal size tia wrote for tests/cases/size_limits_large_source.toml with 1.5 pF per input.
# Copied from its params file, without the predictions.
# Lengths and widths in um, w is the total over ng fingers.

set block tia

set instances {
    M1   {model sg13_lv_nmos w 137.2 l 0.13 ng 28}
    M2   {model sg13_lv_nmos w 137.2 l 0.13 ng 28}
    M3   {model sg13_lv_nmos w 107.8 l 0.13 ng 22}
    M4   {model sg13_lv_nmos w 107.8 l 0.13 ng 22}
    M5   {model sg13_lv_nmos w 2.2 l 0.48 ng 1}
    M6   {model sg13_lv_nmos w 2.2 l 0.48 ng 1}
    M7   {model sg13_lv_nmos w 156 l 0.13 ng 39}
    M8   {model sg13_lv_nmos w 68 l 0.13 ng 17}
    M9   {model sg13_lv_nmos w 3.7 l 0.13 ng 1}
    MB   {model sg13_lv_nmos w 8 l 0.13 ng 2}
    MDN  {model sg13_lv_nmos w 1 l 0.13 ng 1}
    MPD  {model sg13_lv_pmos w 4 l 0.13 ng 1}
    MIN1 {model sg13_lv_nmos w 1 l 0.13 ng 1}
    MIP1 {model sg13_lv_pmos w 2 l 0.13 ng 1}
    MIN2 {model sg13_lv_nmos w 1 l 0.13 ng 1}
    MIP2 {model sg13_lv_pmos w 2 l 0.13 ng 1}
    RL1P {model rppd w 3.5 l 7.05 b 0 m 1}
    RL1N {model rppd w 3.5 l 7.05 b 0 m 1}
    RL2P {model rppd w 1.5 l 5.4 b 0 m 1}
    RL2N {model rppd w 1.5 l 5.4 b 0 m 1}
    RFP  {model rppd w 1 l 7.7 b 0 m 1}
    RFN  {model rppd w 1 l 7.7 b 0 m 1}
    RB   {model rppd w 1 l 23.6 b 0 m 1}
    CB   {model cap_cmim w 10 l 10 m 1}
}
