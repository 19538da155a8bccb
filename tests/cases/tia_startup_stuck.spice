* Stand-in for the startup bench: PD has no effect, so the outputs never leave their bands.
.subckt tia INP INN OUTP OUTN PD VDD VSS
EOUTP OUTP VSS VDD VSS 0.75
EOUTN OUTN VSS VDD VSS 0.5
RINP INP VSS 1k
RINN INN VSS 1k
.ends
