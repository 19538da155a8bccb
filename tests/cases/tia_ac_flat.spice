* Stand-in for the ac bench: 1 kOhm per input with no pole below 10 GHz, so it has no bandwidth to read.
.subckt tia INP INN OUTP OUTN PD VDD VSS
VSENSEP INP VSS 0
VSENSEN INN VSS 0
HP OUTP VSS VSENSEP 1k
HN OUTN VSS VSENSEN 1k
RDD VDD VSS 1.2k
.ends
