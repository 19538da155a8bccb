* Stand-in for the walk and pulse benches: 2 kOhm per input, one pole at 100 GHz, 2 mA supply.
.subckt tia INP INN OUTP OUTN PD VDD VSS

* INPUT CURRENTS
* Zero-volt sources hold the inputs at VSS and sense the current into each.
VSENSEP INP VSS 0
VSENSEN INN VSS 0
HP AP VSS VSENSEP 2k
HN AN VSS VSENSEN 2k

* ONE POLE AT 100 GHZ
* A 1.59 ps time constant, far inside the pulse's 127.4 ps sigma.
RP AP CP 1k
CP CP VSS 1.59155f
RN AN CN 1k
CN CN VSS 1.59155f

* OUTPUTS AND SUPPLY
EOUTP OUTP VSS CP VSS 1
EOUTN OUTN VSS CN VSS 1
RDD VDD VSS 600
.ends
