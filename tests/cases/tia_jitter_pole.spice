* Stand-in for the jitter bench: 2 kOhm per input, one pole at 500 MHz, and the thermal noise of
* 1 kOhm at each input, 2 mA supply.
.subckt tia INP INN OUTP OUTN PD VDD VSS

* INPUT CURRENTS
* Zero-volt sources hold the inputs at VSS and sense the current into each.
VSENSEP INP VSS 0
VSENSEN INN VSS 0
HP AP VSS VSENSEP 2k
HN AN VSS VSENSEN 2k

* NOISE
* Each resistor is shorted by its input's sense source, so its thermal noise current, 4kT/1k, flows
* through that source alone and is sensed with the input current.
RNOISEP INP VSS 1k
RNOISEN INN VSS 1k

* ONE POLE AT 500 MHZ
* The pole's resistors are noiseless, so that the input resistors set all the noise.
RP AP CP 1k noisy=0
CP CP VSS 0.31831p
RN AN CN 1k noisy=0
CN CN VSS 0.31831p

* OUTPUTS AND SUPPLY
EOUTP OUTP VSS CP VSS 1
EOUTN OUTN VSS CN VSS 1
RDD VDD VSS 600
.ends
