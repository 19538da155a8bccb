* Stand-in for the startup bench: on release OUTP rises from 0 to 0.9 V with 20 ns and OUTN falls from 1.2 to 0.6 V with 30 ns.
.subckt tia INP INN OUTP OUTN PD VDD VSS

* ENABLE
* ON is 0 while PD is high and VDD once PD is low.
EON ON VSS VDD PD 1

* OUTP FROM 0 TO 0.9 V
ESTEPP STEPP VSS ON VSS 0.75
RP STEPP FP 20k
CP FP VSS 1p
EOUTP OUTP VSS FP VSS 1

* OUTN FROM 1.2 TO 0.6 V
ETOPN STEPN DOWNN VDD VSS 1
EDOWNN DOWNN VSS ON VSS -0.5
RN STEPN FN 30k
CN FN VSS 1p
EOUTN OUTN VSS FN VSS 1

RINP INP VSS 1k
RINN INN VSS 1k
.ends
