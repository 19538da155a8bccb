* The TIA with its feedback resistors as plain resistors, not rppd calls.
.subckt tia INP INN OUTP OUTN PD VDD VSS
XM1 XN INP TAIL1 VSS sg13_lv_nmos w=160u l=0.13u ng=40 m=1
RFP OUTN INP 2k
RFN OUTP INN 2k
.ends
