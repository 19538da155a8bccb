* The TIA defined twice.
.subckt tia INP INN OUTP OUTN PD VDD VSS
XRFP OUTN INP VSS rppd w=1u l=7.8u m=1 b=0
XRFN OUTP INN VSS rppd w=1u l=7.8u m=1 b=0
.ends
.subckt tia INP INN OUTP OUTN PD VDD VSS
XRFP OUTN INP VSS rppd w=1u l=7.8u m=1 b=0
XRFN OUTP INN VSS rppd w=1u l=7.8u m=1 b=0
.ends
