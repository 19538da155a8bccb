* The TIA with XRFN written twice.
.subckt tia INP INN OUTP OUTN PD VDD VSS
XM1 XN INP TAIL1 VSS sg13_lv_nmos w=160u l=0.13u ng=40 m=1
XRFP OUTN INP VSS rppd w=1u l=7.8u m=1 b=0
XRFN OUTP INN VSS rppd w=1u l=7.8u m=1 b=0
XRFN OUTP INN VSS rppd w=1u l=7.8u m=1 b=0
.ends
