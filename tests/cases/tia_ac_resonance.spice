* Stand-in for the ac bench: 1.5 kOhm per input, second order at 1 GHz with Q = 1, 5 mA supply.
.subckt tia INP INN OUTP OUTN PD VDD VSS

* INPUT CURRENTS
* Zero-volt sources hold the inputs at VSS and sense the current into each.
VSENSEP INP VSS 0
VSENSEN INN VSS 0
HP AP VSS VSENSEP 1.5k
HN AN VSS VSENSEN 1.5k

* SECOND ORDER, F0 = 1 GHZ, Q = 1
RP AP BP 159.155
LP BP CP 25.3303n
CP CP VSS 1p
RN AN BN 159.155
LN BN CN 25.3303n
CN CN VSS 1p

* OUTPUTS AND SUPPLY
* Series sources give the outputs unequal DC levels, 0.9 V and 0.8 V, and leave the AC alone.
EOUTP OUTPI VSS CP VSS 1
EOUTN OUTNI VSS CN VSS 1
VOUTP OUTP OUTPI 0.9
VOUTN OUTN OUTNI 0.8
RDD VDD VSS 240

* HEADROOM NODES
* Fixed fractions of VDD, unequal on each side, for the headroom figures.
EXP XP VSS VDD VSS 0.7
EXN XN VSS VDD VSS 0.6
ETAIL1 TAIL1 VSS VDD VSS 0.25
ETAIL2 TAIL2 VSS VDD VSS 0.2
ETAIL3 TAIL3 VSS VDD VSS 0.3
.ends
