* Stand-in for the noise bench: 1 kOhm from each input to VSS, buffered to the outputs.
.subckt tia INP INN OUTP OUTN PD VDD VSS
RP INP VSS 1k
RN INN VSS 1k
EOUTP OUTP VSS INP VSS 1
EOUTN OUTN VSS INN VSS 1
RDD VDD VSS 1.2k
.ends
