TIA noise bench
Xdut INP INN OUTP OUTN PD VDD VSS tia

* SUPPLY AND POWER-DOWN
VDD VDD 0 {vdd}
VSS VSS 0 0
VPD PDDRIVE VSS 0
RPD PDDRIVE PD 1k

* INPUT AND LOAD
* IIN pushes its current into INP and out of INN, a photodiode between the inputs.
IIN INN INP dc 0 ac 1
CINP INP VSS 0.5p
CINN INN VSS 0.5p
COUTP OUTP VSS 50f
COUTN OUTN VSS 50f

.control
* OUTPUT NOISE
* noise leaves its integrated plot current, where onoise_total is the rms output noise over the sweep in V.
noise v(OUTP,OUTN) IIN dec 100 1k 2g
let onoise_v = onoise_total
set noise_plot = $curplot

* TRANSIMPEDANCE AT 10 MHZ
ac lin 1 10meg 10meg
let zt_ohm = mag(v(OUTP)-v(OUTN))
let in_na = {$noise_plot}.onoise_v/zt_ohm*1e9
print in_na
.endc
.end
