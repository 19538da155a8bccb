* Stand-in for the ac bench: 2 kOhm per input, one pole at 500 MHz, 2 mA supply.
.subckt tia INP INN OUTP OUTN PD VDD VSS

* INPUT CURRENTS
* Zero-volt sources hold the inputs at VSS and sense the current into each.
VSENSEP INP VSS 0
VSENSEN INN VSS 0
HP AP VSS VSENSEP 2k
HN AN VSS VSENSEN 2k

* ONE POLE AT 500 MHZ
RP AP CP 1k
CP CP VSS 0.31831p
RN AN CN 1k
CN CN VSS 0.31831p

* OUTPUTS AND SUPPLY
EOUTP OUTP VSS CP VSS 1
EOUTN OUTN VSS CN VSS 1
RDD VDD VSS 600

* HEADROOM NODES
* Fixed fractions of VDD, unequal on each side, for the headroom figures.
EXP XP VSS VDD VSS 0.7
EXN XN VSS VDD VSS 0.6
ETAIL1 TAIL1 VSS VDD VSS 0.25
ETAIL2 TAIL2 VSS VDD VSS 0.2
ETAIL3 TAIL3 VSS VDD VSS 0.3
.ends
