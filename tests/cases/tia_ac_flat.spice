* Stand-in for the ac bench: 1 kOhm per input with no pole below 10 GHz, so it has no bandwidth to read.
.subckt tia INP INN OUTP OUTN PD VDD VSS
VSENSEP INP VSS 0
VSENSEN INN VSS 0
HP OUTP VSS VSENSEP 1k
HN OUTN VSS VSENSEN 1k
RDD VDD VSS 1.2k

* HEADROOM NODES
* Fixed fractions of VDD, unequal on each side, for the headroom figures.
EXP XP VSS VDD VSS 0.7
EXN XN VSS VDD VSS 0.6
ETAIL1 TAIL1 VSS VDD VSS 0.25
ETAIL2 TAIL2 VSS VDD VSS 0.2
ETAIL3 TAIL3 VSS VDD VSS 0.3
.ends
