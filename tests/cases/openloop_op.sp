Operating point of the TIA at its inputs and outputs, for the open-loop tests
Xdut INP INN OUTP OUTN PD VDD VSS tia

* SUPPLY AND POWER-DOWN
VDD VDD 0 {vdd}
VSS VSS 0 0
VPD PDDRIVE VSS 0
RPD PDDRIVE PD 1k

* INPUT AND LOAD
IIN INN INP dc 0 ac 1
CINP INP VSS 0.5p
CINN INN VSS 0.5p
COUTP OUTP VSS 50f
COUTN OUTN VSS 50f

.control
op
let inp_v = v(INP)
let outp_v = v(OUTP)
print inp_v
print outp_v
.endc
.end
