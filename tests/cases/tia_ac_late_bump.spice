* Stand-in for the ac bench: 1 kOhm per input, a pole at 100 MHz and a band-pass of gain 1.2 at 3 GHz, 1 mA supply.
.subckt tia INP INN OUTP OUTN PD VDD VSS

* INPUT CURRENTS
* Zero-volt sources hold the inputs at VSS and sense the current into each.
VSENSEP INP VSS 0
VSENSEN INN VSS 0
HP AP VSS VSENSEP 1k
HN AN VSS VSENSEN 1k

* ONE POLE AT 100 MHZ
RLP AP LOWP 1k
CLP LOWP VSS 1.59155p
RLN AN LOWN 1k
CLN LOWN VSS 1.59155p

* BAND-PASS AT 3 GHZ, Q = 3
LBP AP MBP 15.9155n
CBP MBP BANDP 0.176839p
RBP BANDP VSS 100
LBN AN MBN 15.9155n
CBN MBN BANDN 0.176839p
RBN BANDN VSS 100

* OUTPUTS AND SUPPLY
ELOWP OUTP SUMP LOWP VSS 1
EBANDP SUMP VSS BANDP VSS 1.2
ELOWN OUTN SUMN LOWN VSS 1
EBANDN SUMN VSS BANDN VSS 1.2
RDD VDD VSS 1.2k

* HEADROOM NODES
* Fixed fractions of VDD, unequal on each side, for the headroom figures.
EXP XP VSS VDD VSS 0.7
EXN XN VSS VDD VSS 0.6
ETAIL1 TAIL1 VSS VDD VSS 0.25
ETAIL2 TAIL2 VSS VDD VSS 0.2
ETAIL3 TAIL3 VSS VDD VSS 0.3
.ends
