# Written by bharal size tia: bin/bharal size tia
# Do not edit: run the command again. 0.5 pF per input, tables build/tables.
# Lengths and widths in um, w is the total over ng fingers.

set block tia

# Specification that the design was sized for, from the project's root.
set limits signoff/tia.limits.toml

# Source capacitance per input that the design was sized for, in pF.
set source_pf 0.5

set instances {
    M1   {model sg13_lv_nmos w 29.6 l 0.13 ng 8}
    M2   {model sg13_lv_nmos w 29.6 l 0.13 ng 8}
    M3   {model sg13_lv_nmos w 14.4 l 0.13 ng 4}
    M4   {model sg13_lv_nmos w 14.4 l 0.13 ng 4}
    M5   {model sg13_lv_nmos w 0.5 l 0.18 ng 1}
    M6   {model sg13_lv_nmos w 0.5 l 0.18 ng 1}
    M7   {model sg13_lv_nmos w 39 l 0.13 ng 10}
    M8   {model sg13_lv_nmos w 30.4 l 0.13 ng 8}
    M9   {model sg13_lv_nmos w 1.3 l 0.13 ng 1}
    MB   {model sg13_lv_nmos w 8 l 0.13 ng 2}
    MDN  {model sg13_lv_nmos w 1 l 0.13 ng 1}
    MPD  {model sg13_lv_pmos w 4 l 0.13 ng 1}
    MIN1 {model sg13_lv_nmos w 1 l 0.13 ng 1}
    MIP1 {model sg13_lv_pmos w 2 l 0.13 ng 1}
    MIN2 {model sg13_lv_nmos w 1 l 0.13 ng 1}
    MIP2 {model sg13_lv_pmos w 2 l 0.13 ng 1}
    RL1P {model rppd w 1 l 5.4 b 0 m 1}
    RL1N {model rppd w 1 l 5.4 b 0 m 1}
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
    {capacitor wiring.in in 0 6.28e-15}
    {capacitor wiring.x x 0 2.625e-14}
    {capacitor wiring.y y 0 8.325e-15}
    {capacitor coupling.in.-x in -x 3.955e-16}
    {capacitor coupling.in.x in x 1.044e-15}
    {capacitor coupling.in.y in y 5.79e-18}
    {capacitor coupling.in.-y in -y 2.607e-16}
    {capacitor coupling.x.-y x -y 8.442e-16}
    {capacitor coupling.x.y x y 2.282e-15}
}

# PREDICTIONS
# The sizer's figures at each corner and temperature, named as the benches print them.
set predictions {
    {tt -40}   {zt_kohm 3.711 bw_mhz 1077 peaking_db 6.634e-06 in_na 188.5 idd_ma 0.7541 ipd_ua 4.727e-05 settle_ns 6.361 walk_ps 308.1 own_walk_ps 43.37}
    {tt 27}    {zt_kohm 3.699 bw_mhz 986.8 peaking_db 1.062e-05 in_na 204.8 idd_ma 0.7977 ipd_ua 0.002662 settle_ns 6.553 walk_ps 309 own_walk_ps 44.27}
    {tt 85}    {zt_kohm 3.685 bw_mhz 896.9 peaking_db 1.541e-05 in_na 214.8 idd_ma 0.8402 ipd_ua 0.03617 settle_ns 6.776 walk_ps 310.2 own_walk_ps 45.46}
    {ff -40}   {zt_kohm 3.402 bw_mhz 1295 peaking_db 3.137e-06 in_na 201.6 idd_ma 0.9375 ipd_ua 0.0005279 settle_ns 5.936 walk_ps 302.1 own_walk_ps 37.37}
    {ff 27}    {zt_kohm 3.392 bw_mhz 1185 peaking_db 6.003e-06 in_na 219 idd_ma 0.9884 ipd_ua 0.01755 settle_ns 6.113 walk_ps 303.2 own_walk_ps 38.44}
    {ff 85}    {zt_kohm 3.378 bw_mhz 1069 peaking_db 9.67e-06 in_na 229 idd_ma 1.036 ipd_ua 0.1754 settle_ns 6.315 walk_ps 304.6 own_walk_ps 39.85}
    {ss -40}   {zt_kohm 4.086 bw_mhz 1010 peaking_db 6.52e-06 in_na 182.1 idd_ma 0.6191 ipd_ua 8.754e-07 settle_ns 6.832 walk_ps 312.2 own_walk_ps 47.51}
    {ss 27}    {zt_kohm 4.052 bw_mhz 899.3 peaking_db 1.243e-05 in_na 196.5 idd_ma 0.6482 ipd_ua 0.0001405 settle_ns 6.973 walk_ps 313.7 own_walk_ps 48.97}
    {ss 85}    {zt_kohm 4.029 bw_mhz 811.2 peaking_db 1.867e-05 in_na 205.4 idd_ma 0.6828 ipd_ua 0.003414 settle_ns 7.201 walk_ps 315 own_walk_ps 50.29}
    {fs -40}   {zt_kohm 3.75 bw_mhz 1141 peaking_db 4.759e-06 in_na 190.9 idd_ma 0.7962 ipd_ua 0.000141 settle_ns 6.498 walk_ps 306.9 own_walk_ps 42.15}
    {fs 27}    {zt_kohm 3.739 bw_mhz 1045 peaking_db 8.396e-06 in_na 207.1 idd_ma 0.841 ipd_ua 0.006216 settle_ns 6.684 walk_ps 307.8 own_walk_ps 43.12}
    {fs 85}    {zt_kohm 3.726 bw_mhz 947.2 peaking_db 1.286e-05 in_na 216.7 idd_ma 0.8842 ipd_ua 0.0731 settle_ns 6.909 walk_ps 309.2 own_walk_ps 44.44}
    {sf -40}   {zt_kohm 3.708 bw_mhz 1076 peaking_db 6.449e-06 in_na 189.5 idd_ma 0.7196 ipd_ua 2.664e-05 settle_ns 6.259 walk_ps 308.4 own_walk_ps 43.64}
    {sf 27}    {zt_kohm 3.687 bw_mhz 974.4 peaking_db 1.092e-05 in_na 205.7 idd_ma 0.7583 ipd_ua 0.00134 settle_ns 6.427 walk_ps 309.5 own_walk_ps 44.77}
    {sf 85}    {zt_kohm 3.669 bw_mhz 881.4 peaking_db 1.608e-05 in_na 215.5 idd_ma 0.7983 ipd_ua 0.01875 settle_ns 6.635 walk_ps 310.8 own_walk_ps 46.05}
}
