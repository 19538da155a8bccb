# Test input: one instance of each model, every value in range.
set block tia
set instances {
    M1  {model sg13_lv_nmos w 160 l 0.13 ng 40}
    MPD {model sg13_lv_pmos w 4 l 0.13 ng 1}
    RFP {model rppd w 1 l 7.8 b 0 m 1}
    CB  {model cap_cmim w 10 l 10 m 1}
}
