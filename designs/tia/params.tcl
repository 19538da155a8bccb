# Written by bharal size tia: bin/bharal size tia
# Do not edit: run the command again. 0.5 pF per input, tables build/tables.
# Lengths and widths in um, w is the total over ng fingers.

set block tia

# Specification that the design was sized for, from the project's root.
set limits signoff/tia.limits.toml

# Source capacitance per input that the design was sized for, in pF.
set source_pf 0.5

set instances {
    M1   {model sg13_lv_nmos w 32 l 0.13 ng 16}
    M2   {model sg13_lv_nmos w 32 l 0.13 ng 16}
    M3   {model sg13_lv_nmos w 16 l 0.13 ng 4}
    M4   {model sg13_lv_nmos w 16 l 0.13 ng 4}
    M5   {model sg13_lv_nmos w 1 l 0.13 ng 1}
    M6   {model sg13_lv_nmos w 1 l 0.13 ng 1}
    M7   {model sg13_lv_nmos w 44 l 0.13 ng 11}
    M8   {model sg13_lv_nmos w 28 l 0.13 ng 8}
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

# PREDICTIONS
# The sizer's figures at each corner and temperature, named as the benches print them.
set predictions {
    {tt -40}   {zt_kohm 3.657 bw_mhz 1161 peaking_db 3.943e-06 in_na 189.5 idd_ma 0.7734 ipd_ua 4.894e-05 settle_ns 6.91}
    {tt 27}    {zt_kohm 3.641 bw_mhz 1055 peaking_db 7.917e-06 in_na 204.9 idd_ma 0.8174 ipd_ua 0.002757 settle_ns 7.115}
    {tt 85}    {zt_kohm 3.625 bw_mhz 954.6 peaking_db 1.248e-05 in_na 214.3 idd_ma 0.8604 ipd_ua 0.03746 settle_ns 7.344}
    {ff -40}   {zt_kohm 3.347 bw_mhz 1385 peaking_db 1.53e-06 in_na 201.7 idd_ma 0.9612 ipd_ua 0.0005453 settle_ns 6.448}
    {ff 27}    {zt_kohm 3.334 bw_mhz 1258 peaking_db 4.408e-06 in_na 218 idd_ma 1.012 ipd_ua 0.01814 settle_ns 6.636}
    {ff 85}    {zt_kohm 3.318 bw_mhz 1130 peaking_db 7.92e-06 in_na 227.6 idd_ma 1.061 ipd_ua 0.1814 settle_ns 6.852}
    {ss -40}   {zt_kohm 4.026 bw_mhz 1089 peaking_db 3.502e-06 in_na 183.4 idd_ma 0.6353 ipd_ua 9.049e-07 settle_ns 7.419}
    {ss 27}    {zt_kohm 3.99 bw_mhz 966.4 peaking_db 8.966e-06 in_na 197.2 idd_ma 0.6646 ipd_ua 0.0001454 settle_ns 7.572}
    {ss 85}    {zt_kohm 3.968 bw_mhz 868.8 peaking_db 1.472e-05 in_na 205.8 idd_ma 0.6996 ipd_ua 0.003535 settle_ns 7.817}
    {fs -40}   {zt_kohm 3.691 bw_mhz 1223 peaking_db 2.571e-06 in_na 191.5 idd_ma 0.8162 ipd_ua 0.0001464 settle_ns 7.055}
    {fs 27}    {zt_kohm 3.676 bw_mhz 1112 peaking_db 6.221e-06 in_na 206.7 idd_ma 0.8614 ipd_ua 0.006457 settle_ns 7.254}
    {fs 85}    {zt_kohm 3.661 bw_mhz 1003 peaking_db 1.05e-05 in_na 215.8 idd_ma 0.9051 ipd_ua 0.07591 settle_ns 7.496}
    {sf -40}   {zt_kohm 3.655 bw_mhz 1163 peaking_db 3.705e-06 in_na 190.8 idd_ma 0.7383 ipd_ua 2.688e-05 settle_ns 6.801}
    {sf 27}    {zt_kohm 3.631 bw_mhz 1046 peaking_db 8.02e-06 in_na 205.9 idd_ma 0.7774 ipd_ua 0.001362 settle_ns 6.971}
    {sf 85}    {zt_kohm 3.612 bw_mhz 941.7 peaking_db 1.284e-05 in_na 215.3 idd_ma 0.818 ipd_ua 0.01916 settle_ns 7.206}
}
