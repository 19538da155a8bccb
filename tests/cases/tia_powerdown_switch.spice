* Stand-in for the powerdown bench: 5 mA from VDD while PD is low, 1 uA through a leak resistor always.
.subckt tia INP INN OUTP OUTN PD VDD VSS
GACTIVE VDD VSS VDD PD 4.16667m
RLEAK VDD VSS 1.2meg
RINP INP VSS 1k
RINN INN VSS 1k
ROUTP OUTP VSS 1k
ROUTN OUTN VSS 1k
.ends
