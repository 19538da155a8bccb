TIA open-loop bench, run on the copy that bharal::openloop::netlist writes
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
* The copy's 1 H leaks 3 % of the loop at 1 MHz and 0.03 % at 10 MHz, so every figure is read at 10 MHz or above.
ac dec 100 1k 20g

* CORE GAIN
let gain = mag(v(OUTP)-v(OUTN))/mag(v(INP)-v(INN))
* Measures append their lines to measures.txt in the run folder, since the runner takes every printed name = value line for a figure.
meas ac a0 find gain at=10meg >> measures.txt
let gain_ratio = gain/a0
* 0.7079458 is 3 dB below, 10^(-3/20).
meas ac fa_hz when gain_ratio=0.7079458 fall=1 from=10meg >> measures.txt
let fa_ghz = fa_hz/1e9

* INPUT CAPACITANCE
* IIN's 1 A enters INP, so 1/v(INP) is the admittance of one side.
let capacitance = imag(1/v(INP))/(2*pi*real(frequency))
meas ac capacitance_10meg find capacitance at=10meg >> measures.txt
let ct_pf = capacitance_10meg*1e12

print a0
print fa_ghz
print ct_pf
.endc
.end
