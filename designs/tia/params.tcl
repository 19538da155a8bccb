# Written by bharal size tia: bin/bharal size tia
# Do not edit: run the command again. 0.5 pF per input, tables build/tables.
# Lengths and widths in um, w is the total over ng fingers.

set block tia

# Specification that the design was sized for, from the project's root.
set limits signoff/tia.limits.toml

# Source capacitance per input that the design was sized for, in pF.
set source_pf 0.5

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

# WIRING
# Fitted from the C-only extraction of the design's layout and of its twin one finger step wider, in the sizer's last layout pass.
# Capacitors of the half circuit, each {kind name node node F}, a node with - being its partner.
set wiring {
    {capacitor wiring.in in 0 6.374e-15}
    {capacitor wiring.x x 0 2.762e-14}
    {capacitor wiring.y y 0 8.165e-15}
    {capacitor coupling.in.y in y 5.79e-18}
    {capacitor coupling.in.-y in -y 2.595e-16}
    {capacitor coupling.in.x in x 1.07e-15}
    {capacitor coupling.in.-x in -x 4.099e-16}
    {capacitor coupling.x.-y x -y 8.655e-16}
    {capacitor coupling.x.y x y 2.319e-15}
}

# PREDICTIONS
# The sizer's figures at each corner and temperature, named as the benches print them.
set predictions {
    {tt -40}   {zt_kohm 3.727 bw_mhz 1088 peaking_db 6.524e-06 in_na 186.6 idd_ma 0.7611 ipd_ua 4.781e-05 settle_ns 6.347 walk_ps 307.7 own_walk_ps 42.96}
    {tt 27}    {zt_kohm 3.714 bw_mhz 994.3 peaking_db 1.052e-05 in_na 202.6 idd_ma 0.8051 ipd_ua 0.002693 settle_ns 6.524 walk_ps 308.7 own_walk_ps 43.94}
    {tt 85}    {zt_kohm 3.7 bw_mhz 901.9 peaking_db 1.534e-05 in_na 212.2 idd_ma 0.8479 ipd_ua 0.03658 settle_ns 6.742 walk_ps 309.9 own_walk_ps 45.17}
    {ff -40}   {zt_kohm 3.415 bw_mhz 1306 peaking_db 3.138e-06 in_na 199.5 idd_ma 0.9464 ipd_ua 0.0005335 settle_ns 5.923 walk_ps 301.7 own_walk_ps 36.99}
    {ff 27}    {zt_kohm 3.405 bw_mhz 1194 peaking_db 5.992e-06 in_na 216.4 idd_ma 0.9974 ipd_ua 0.01774 settle_ns 6.094 walk_ps 302.8 own_walk_ps 38.11}
    {ff 85}    {zt_kohm 3.39 bw_mhz 1074 peaking_db 9.708e-06 in_na 226.2 idd_ma 1.045 ipd_ua 0.1773 settle_ns 6.291 walk_ps 304.3 own_walk_ps 39.58}
    {ss -40}   {zt_kohm 4.103 bw_mhz 1021 peaking_db 6.355e-06 in_na 180.4 idd_ma 0.625 ipd_ua 8.849e-07 settle_ns 6.82 walk_ps 311.8 own_walk_ps 47.12}
    {ss 27}    {zt_kohm 4.069 bw_mhz 907.8 peaking_db 1.219e-05 in_na 194.6 idd_ma 0.6543 ipd_ua 0.0001421 settle_ns 6.955 walk_ps 313.3 own_walk_ps 48.62}
    {ss 85}    {zt_kohm 4.047 bw_mhz 817.6 peaking_db 1.842e-05 in_na 203.1 idd_ma 0.689 ipd_ua 0.003453 settle_ns 7.167 walk_ps 314.7 own_walk_ps 49.97}
    {fs -40}   {zt_kohm 3.765 bw_mhz 1152 peaking_db 4.71e-06 in_na 189 idd_ma 0.8036 ipd_ua 0.0001427 settle_ns 6.483 walk_ps 306.4 own_walk_ps 41.72}
    {fs 27}    {zt_kohm 3.753 bw_mhz 1053 peaking_db 8.338e-06 in_na 204.9 idd_ma 0.8488 ipd_ua 0.006293 settle_ns 6.663 walk_ps 307.5 own_walk_ps 42.77}
    {fs 85}    {zt_kohm 3.74 bw_mhz 952.1 peaking_db 1.283e-05 in_na 214.2 idd_ma 0.8922 ipd_ua 0.074 settle_ns 6.883 walk_ps 308.9 own_walk_ps 44.15}
    {sf -40}   {zt_kohm 3.724 bw_mhz 1087 peaking_db 6.332e-06 in_na 187.7 idd_ma 0.7263 ipd_ua 2.672e-05 settle_ns 6.246 walk_ps 308 own_walk_ps 43.25}
    {sf 27}    {zt_kohm 3.703 bw_mhz 982.6 peaking_db 1.078e-05 in_na 203.4 idd_ma 0.7654 ipd_ua 0.001347 settle_ns 6.4 walk_ps 309.2 own_walk_ps 44.44}
    {sf 85}    {zt_kohm 3.684 bw_mhz 886.9 peaking_db 1.596e-05 in_na 212.9 idd_ma 0.8058 ipd_ua 0.01888 settle_ns 6.613 walk_ps 310.4 own_walk_ps 45.74}
}
