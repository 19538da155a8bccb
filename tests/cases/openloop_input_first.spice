* The TIA in lower case, with each RF's input end first.
.subckt tia inp inn outp outn pd vdd vss
xm1 xn inp tail1 vss sg13_lv_nmos w=160u l=0.13u ng=40 m=1
xrfp inp outn vss rppd w=1u l=7.8u m=1 b=0
xrfn  inn   outp vss rppd w=1u l=7.8u m=1 b=0
.ends
