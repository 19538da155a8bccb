# Stand-in predictions, the first cut's signoff figures after extraction from the per-corner
# table of reports/tia/first_cut.md.
# The walk figures, 300 and 35.29 ps at every point, are stand-in values of the project's own.

set source_pf 0.5

set predictions {
    {tt -40} {zt_kohm 3.788 bw_mhz 1338 peaking_db 0.003177 in_na 126.9 idd_ma 4.357 ipd_ua 0.002885 settle_ns 3.205 walk_ps 300 own_walk_ps 35.29}
    {tt 27} {zt_kohm 3.772 bw_mhz 1195 peaking_db 0 in_na 135.5 idd_ma 4.528 ipd_ua 0.00749 settle_ns 3.215 walk_ps 300 own_walk_ps 35.29}
    {tt 85} {zt_kohm 3.756 bw_mhz 1055 peaking_db 0 in_na 139.5 idd_ma 4.674 ipd_ua 0.06744 settle_ns 3.44 walk_ps 300 own_walk_ps 35.29}
    {ff -40} {zt_kohm 3.443 bw_mhz 1528 peaking_db 0.0143 in_na 134 idd_ma 5.31 ipd_ua 0.003689 settle_ns 3.025 walk_ps 300 own_walk_ps 35.29}
    {ff 27} {zt_kohm 3.43 bw_mhz 1371 peaking_db 0 in_na 143.7 idd_ma 5.509 ipd_ua 0.03226 settle_ns 3.147 walk_ps 300 own_walk_ps 35.29}
    {ff 85} {zt_kohm 3.416 bw_mhz 1208 peaking_db 0 in_na 148.4 idd_ma 5.667 ipd_ua 0.3126 settle_ns 3.266 walk_ps 300 own_walk_ps 35.29}
    {ss -40} {zt_kohm 4.168 bw_mhz 1288 peaking_db 0.04326 in_na 124.1 idd_ma 3.649 ipd_ua 0.002642 settle_ns 3.352 walk_ps 300 own_walk_ps 35.29}
    {ss 27} {zt_kohm 4.146 bw_mhz 1139 peaking_db 0 in_na 131.6 idd_ma 3.772 ipd_ua 0.003418 settle_ns 3.421 walk_ps 300 own_walk_ps 35.29}
    {ss 85} {zt_kohm 4.127 bw_mhz 999.8 peaking_db 0 in_na 134.8 idd_ma 3.89 ipd_ua 0.009175 settle_ns 3.56 walk_ps 300 own_walk_ps 35.29}
    {fs -40} {zt_kohm 3.802 bw_mhz 1378 peaking_db 0.01024 in_na 127.5 idd_ma 4.559 ipd_ua 0.003035 settle_ns 3.272 walk_ps 300 own_walk_ps 35.29}
    {fs 27} {zt_kohm 3.787 bw_mhz 1231 peaking_db 0 in_na 136 idd_ma 4.726 ipd_ua 0.01365 settle_ns 3.42 walk_ps 300 own_walk_ps 35.29}
    {fs 85} {zt_kohm 3.772 bw_mhz 1085 peaking_db 0 in_na 140 idd_ma 4.87 ipd_ua 0.1393 settle_ns 3.496 walk_ps 300 own_walk_ps 35.29}
    {sf -40} {zt_kohm 3.793 bw_mhz 1359 peaking_db 0.0147 in_na 128.4 idd_ma 4.199 ipd_ua 0.002779 settle_ns 3.175 walk_ps 300 own_walk_ps 35.29}
    {sf 27} {zt_kohm 3.774 bw_mhz 1211 peaking_db 0 in_na 137.1 idd_ma 4.358 ipd_ua 0.004948 settle_ns 3.161 walk_ps 300 own_walk_ps 35.29}
    {sf 85} {zt_kohm 3.757 bw_mhz 1066 peaking_db 0 in_na 141 idd_ma 4.498 ipd_ua 0.02991 settle_ns 3.225 walk_ps 300 own_walk_ps 35.29}
}
