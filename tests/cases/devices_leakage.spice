* The TIA's tail NMOS of 76 um in 19 fingers and a PMOS of 4 um, both at L 0.13 um, for the leakage check.
XN drain_n 0 0 0 sg13_lv_nmos w=76u l=0.13u ng=19
XP drain_p 0 0 0 sg13_lv_pmos w=4u l=0.13u ng=1
