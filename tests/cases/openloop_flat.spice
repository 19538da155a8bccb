* Stand-in for the open-loop bench: an ideal gain of 8 from each input with no pole, so it has no fA to read.
.subckt feedback_resistor PLUS MINUS BULK
R1 PLUS MINUS 2k
.ends

.subckt tia INP INN OUTP OUTN PD VDD VSS
EOUTP OUTP VSS INP VSS 8
CGP INP VSS 0.2p
EOUTN OUTN VSS INN VSS 8
CGN INN VSS 0.2p
XRFP OUTN INP VSS feedback_resistor
XRFN OUTP INN VSS feedback_resistor
.ends
