Shunt-feedback TIA with a single-pole core, tuned to a Butterworth response
.param gm=20m ra=1k ca=159.155f rf=12.72k ct=0.5p

* INPUT
IIN 0 INP dc 0 ac 1
CT INP 0 {ct}

* CORE
* Gain gm ra = 20, inverting, with its pole at 1 GHz, buffered so that RF does not load it.
GA A 0 INP 0 {gm}
RA A 0 {ra}
CA A 0 {ca}
EOUT OUT 0 A 0 1

* FEEDBACK
* RF CT 2 pi fA = A0 + sqrt(A0^2 - 1) gives Q = 1/sqrt(2), with RF CT the dominant time constant.
RF OUT INP {rf}

.ac dec 1000 1k 100g

.control
run
let transimpedance = vm(OUT)
meas ac rt_low find transimpedance at=1k >> measures.txt
let normalised = transimpedance / rt_low
meas ac f3db when normalised=0.70710678 fall=1 >> measures.txt
let rt_ohm = rt_low
let f3db_hz = f3db
print rt_ohm f3db_hz
.endc
.end
