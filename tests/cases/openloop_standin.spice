* Linear stand-in of the TIA for the open-loop bench. tests/openloop.test works its figures by hand.
.subckt feedback_resistor PLUS MINUS BULK
R1 PLUS MINUS 2k
.ends

.subckt tia INP INN OUTP OUTN PD VDD VSS
* INPUT STAGE
* Gain -gm R = -4 from each input to its stage output, with 0.1 pF of gate capacitance.
G1P XN VSS INP VSS 10m
R1P XN VSS 400
CGP INP VSS 0.1p
G1N XP VSS INN VSS 10m
R1N XP VSS 400
CGN INN VSS 0.1p

* MILLER CAPACITANCE
* CM sees the input less the stage output through an ideal buffer, so that it loads neither XN nor XP.
EMP MP VSS XN VSS 1
CMP INP MP 50f
EMN MN VSS XP VSS 1
CMN INN MN 50f

* OUTPUT STAGE
* Gain -gm R = -3 mS x 1 kOhm from XN to OUTP, before RF loads it, with one pole on 70 fF.
G2P OUTP VSS XN VSS 3m
R2P OUTP VSS 1k
C2P OUTP VSS 70f
G2N OUTN VSS XP VSS 3m
R2N OUTN VSS 1k
C2N OUTN VSS 70f

* FEEDBACK
XRFP OUTN INP VSS feedback_resistor
XRFN OUTP INN VSS feedback_resistor
.ends
