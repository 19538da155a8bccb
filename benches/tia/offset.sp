TIA offset bench
Xdut INP INN OUTP OUTN PD VDD VSS tia

* SUPPLY AND POWER-DOWN
VDD VDD 0 {vdd}
VSS VSS 0 0
VPD PDDRIVE VSS 0
RPD PDDRIVE PD 1k

* INPUT AND LOAD
* Both inputs are open, so RF alone sets their DC level.
CINP INP VSS 0.5p
CINN INN VSS 0.5p
COUTP OUTP VSS 50f
COUTN OUTN VSS 50f

.control
op
let vos_mv = (v(OUTP)-v(OUTN))*1e3
print vos_mv
.endc
.end
