TIA startup bench
Xdut INP INN OUTP OUTN PD VDD VSS tia

* SUPPLY AND POWER-DOWN
* PD is high in the operating point and is released at 10 ns.
VDD VDD 0 {vdd}
VSS VSS 0 0
VPD PDDRIVE VSS PWL(0 {vdd} 10n {vdd} 10.01n 0)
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
tran 0.1n 2010n 0 0.2n

* FINAL VALUES, 2 US AFTER RELEASE
* Measures append their lines to measures.txt in the run folder, since sign-off takes every printed name = value line for a figure.
meas tran final_outp find v(OUTP) at=2010n >> measures.txt
meas tran final_outn find v(OUTN) at=2010n >> measures.txt

* LAST EXIT FROM THE 2 % BANDS
* outside is positive while either output is out of its own band. If neither leaves it after
* release, the measure fails and so does the run.
let outside_p = abs(v(OUTP)-final_outp) - 0.02*abs(final_outp)
let outside_n = abs(v(OUTN)-final_outn) - 0.02*abs(final_outn)
let outside = (outside_p + outside_n + abs(outside_p - outside_n))/2
meas tran settled_s when outside=0 fall=last from=10n >> measures.txt
let settle_ns = (settled_s - 10e-9)*1e9
print settle_ns
.endc
.end
