TIA powerdown bench
Xdut INP INN OUTP OUTN PD VDD VSS tia

* SUPPLY AND POWER-DOWN
* PD is low in the operating point and rises at 200 ns.
VDD VDD 0 {vdd}
VSS VSS 0 0
VPD PDDRIVE VSS PWL(0 0 200n 0 200.01n {vdd})
RPD PDDRIVE PD 1k

* INPUT AND LOAD
IIN INN INP dc 0
CINP INP VSS 0.5p
CINN INN VSS 0.5p
COUTP OUTP VSS 50f
COUTN OUTN VSS 50f

.control
* The initial transient solution table would fill the log.
set noinit
tran 1n 2200n 0 1n

* SUPPLY CURRENT 1.9 TO 2 US AFTER PD RISES
* Measures append their lines to measures.txt in the run folder, since sign-off takes every printed name = value line for a figure.
meas tran idd_a avg i(VDD) from=2100n to=2200n >> measures.txt
let ipd_ua = -idd_a*1e6
print ipd_ua
.endc
.end
