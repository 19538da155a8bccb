# Written by bharal size tia: bin/bharal size tia
# Do not edit: run the command again. 0.5 pF per input, tables build/tables.
# Lengths and widths in um, w is the total over ng fingers.

set block tia

# Specification that the design was sized for, from the project's root.
set limits signoff/tia.limits.toml

# Source capacitance per input that the design was sized for, in pF.
set source_pf 0.5

set instances {
    M1   {model sg13_lv_nmos w 39.2 l 0.14 ng 8}
    M2   {model sg13_lv_nmos w 39.2 l 0.14 ng 8}
    M3   {model sg13_lv_nmos w 15.2 l 0.15 ng 4}
    M4   {model sg13_lv_nmos w 15.2 l 0.15 ng 4}
    M5   {model sg13_lv_nmos w 0.5 l 0.17 ng 1}
    M6   {model sg13_lv_nmos w 0.5 l 0.17 ng 1}
    M7   {model sg13_lv_nmos w 35.1 l 0.13 ng 9}
    M8   {model sg13_lv_nmos w 28.8 l 0.13 ng 8}
    M9   {model sg13_lv_nmos w 1.3 l 0.13 ng 1}
    MB   {model sg13_lv_nmos w 8 l 0.13 ng 2}
    MDN  {model sg13_lv_nmos w 1 l 0.13 ng 1}
    MPD  {model sg13_lv_pmos w 4 l 0.13 ng 1}
    MIN1 {model sg13_lv_nmos w 1 l 0.13 ng 1}
    MIP1 {model sg13_lv_pmos w 2 l 0.13 ng 1}
    MIN2 {model sg13_lv_nmos w 1 l 0.13 ng 1}
    MIP2 {model sg13_lv_pmos w 2 l 0.13 ng 1}
    RL1P {model rppd w 1 l 5.8 b 0 m 1}
    RL1N {model rppd w 1 l 5.8 b 0 m 1}
    RL2P {model rppd w 1 l 7.8 b 0 m 1}
    RL2N {model rppd w 1 l 7.8 b 0 m 1}
    RFP  {model rppd w 1 l 8.5 b 0 m 1}
    RFN  {model rppd w 1 l 8.5 b 0 m 1}
    RB   {model rppd w 1 l 23.6 b 0 m 1}
    CB   {model cap_cmim w 10 l 10 m 1}
}

# PREDICTIONS
# The sizer's figures at each corner and temperature, named as the benches print them.
set predictions {
    {tt -40}   {zt_kohm 3.729 bw_mhz 1121 peaking_db 2.939e-06 in_na 188.6 idd_ma 0.7197 ipd_ua 4.4e-05 settle_ns 5.95}
    {tt 27}    {zt_kohm 3.706 bw_mhz 1012 peaking_db 7.553e-06 in_na 202.8 idd_ma 0.7628 ipd_ua 0.002476 settle_ns 6.122}
    {tt 85}    {zt_kohm 3.681 bw_mhz 904.7 peaking_db 1.316e-05 in_na 210.9 idd_ma 0.8045 ipd_ua 0.03364 settle_ns 6.332}
    {ff -40}   {zt_kohm 3.413 bw_mhz 1333 peaking_db 6.019e-07 in_na 202.4 idd_ma 0.8945 ipd_ua 0.0004937 settle_ns 5.553}
    {ff 27}    {zt_kohm 3.392 bw_mhz 1200 peaking_db 4.002e-06 in_na 217.3 idd_ma 0.9446 ipd_ua 0.01637 settle_ns 5.719}
    {ff 85}    {zt_kohm 3.368 bw_mhz 1066 peaking_db 8.293e-06 in_na 225.4 idd_ma 0.9913 ipd_ua 0.1635 settle_ns 5.908}
    {ss -40}   {zt_kohm 4.102 bw_mhz 1047 peaking_db 2.234e-06 in_na 181.4 idd_ma 0.5904 ipd_ua 8.174e-07 settle_ns 6.377}
    {ss 27}    {zt_kohm 4.058 bw_mhz 921.3 peaking_db 8.69e-06 in_na 193.5 idd_ma 0.6195 ipd_ua 0.0001309 settle_ns 6.525}
    {ss 85}    {zt_kohm 4.023 bw_mhz 818.2 peaking_db 1.585e-05 in_na 200.8 idd_ma 0.6535 ipd_ua 0.003177 settle_ns 6.73}
    {fs -40}   {zt_kohm 3.765 bw_mhz 1182 peaking_db 1.429e-06 in_na 191.2 idd_ma 0.7599 ipd_ua 0.0001302 settle_ns 6.08}
    {fs 27}    {zt_kohm 3.743 bw_mhz 1066 peaking_db 5.678e-06 in_na 205.1 idd_ma 0.8041 ipd_ua 0.005744 settle_ns 6.256}
    {fs 85}    {zt_kohm 3.719 bw_mhz 950.8 peaking_db 1.089e-05 in_na 212.8 idd_ma 0.8465 ipd_ua 0.06757 settle_ns 6.467}
    {sf -40}   {zt_kohm 3.724 bw_mhz 1116 peaking_db 2.814e-06 in_na 189.4 idd_ma 0.6864 ipd_ua 2.616e-05 settle_ns 5.851}
    {sf 27}    {zt_kohm 3.693 bw_mhz 997.5 peaking_db 7.854e-06 in_na 203.2 idd_ma 0.7248 ipd_ua 0.001295 settle_ns 6.002}
    {sf 85}    {zt_kohm 3.664 bw_mhz 888.6 peaking_db 1.379e-05 in_na 211.2 idd_ma 0.764 ipd_ua 0.01794 settle_ns 6.208}
}
