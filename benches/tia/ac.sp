TIA ac bench
Xdut INP INN OUTP OUTN PD VDD VSS tia

* SUPPLY AND POWER-DOWN
VDD VDD 0 {vdd}
VSS VSS 0 0
VPD PDDRIVE VSS 0
RPD PDDRIVE PD 1k

* INPUT AND LOAD
* IIN pushes its current into INP and out of INN, a photodiode between the inputs.
* ISE, for the single-ended figure, draws its current from INP to VSS.
IIN INN INP dc 0 ac 1
ISE INP VSS dc 0 ac 0
CINP INP VSS 0.5p
CINN INN VSS 0.5p
COUTP OUTP VSS 50f
COUTN OUTN VSS 50f

.control
op
let idd_ma = -i(VDD)*1e3
print idd_ma

* HEADROOM
* Output and core nodes, and the three tail drains, against the plan's headroom table.
let out_dc_v = (v(OUTP)+v(OUTN))/2
let x_dc_v = (v(xdut.XP)+v(xdut.XN))/2
let tail1_v = v(xdut.TAIL1)
let tail2_v = v(xdut.TAIL2)
let tail3_v = v(xdut.TAIL3)
print out_dc_v x_dc_v tail1_v tail2_v tail3_v

* DIFFERENTIAL DRIVE
ac dec 100 1k 10g
let zt_mag = mag(v(OUTP)-v(OUTN))
* The curve goes to zt.txt in the run folder for the characterisation's plot.
wrdata zt.txt zt_mag
* Measures append their lines to measures.txt in the run folder, since sign-off takes every printed name = value line for a figure.
meas ac zt_10meg find zt_mag at=10meg >> measures.txt
let zt_kohm = zt_10meg/1e3
let zt_ratio = zt_mag/zt_10meg
* 0.7079458 is 3 dB below, 10^(-3/20).
meas ac bw_hz when zt_ratio=0.7079458 fall=1 from=10meg >> measures.txt
let bw_mhz = bw_hz/1e6
let ratio_max = vecmax(zt_ratio*(real(frequency) ge 10e6))
let peak = db(ratio_max)
let peaking_db = (peak + abs(peak))/2
print zt_kohm
print bw_mhz
print peaking_db

* SINGLE-ENDED DRIVE
alter @IIN[acmag]=0
alter @ISE[acmag]=1
ac dec 100 1k 10g
let zt_se_mag = mag(v(OUTP)-v(OUTN))
meas ac zt_se_10meg find zt_se_mag at=10meg >> measures.txt
let zt_se_kohm = zt_se_10meg/1e3
print zt_se_kohm
.endc
.end
