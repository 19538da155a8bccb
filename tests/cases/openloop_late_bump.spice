* Stand-in for the open-loop bench: a buffered gain of 8 from each input, a pole at 100 MHz and a band-pass of gain 1.2 at 3 GHz.
.subckt feedback_resistor PLUS MINUS BULK
R1 PLUS MINUS 2k
.ends

.subckt tia INP INN OUTP OUTN PD VDD VSS
* INPUT
* The gain stage draws no current, so each input sees only its 0.2 pF of gate capacitance.
EAP AP VSS INP VSS 8
CGP INP VSS 0.2p
EAN AN VSS INN VSS 8
CGN INN VSS 0.2p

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

* OUTPUTS
* Ideal sources drive the outputs, so neither RF nor the bench's load changes the gain.
ELOWP OUTP SUMP LOWP VSS 1
EBANDP SUMP VSS BANDP VSS 1.2
ELOWN OUTN SUMN LOWN VSS 1
EBANDN SUMN VSS BANDN VSS 1.2

* FEEDBACK
XRFP OUTN INP VSS feedback_resistor
XRFN OUTP INN VSS feedback_resistor
.ends
