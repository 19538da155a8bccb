* Stand-in for the powerdown bench: 100 uA from VDD that decays with 400 ns once PD rises, and a 1 uA leak.
.subckt tia INP INN OUTP OUTN PD VDD VSS

* ENABLE, FILTERED
EON ON VSS VDD PD 1
RQ ON Q 400k
CQ Q VSS 1p

* SUPPLY CURRENT
GACTIVE VDD VSS Q VSS 83.3333u
RLEAK VDD VSS 1.2meg

RINP INP VSS 1k
RINN INN VSS 1k
ROUTP OUTP VSS 1k
ROUTN OUTN VSS 1k
.ends
