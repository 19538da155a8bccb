Cherry-Hooper core with unequal node time constants
.param gm1=10m gm2=10m gmf=0.4m r1=1k c1=100f r2=500 c2=300f

VIN IN 0 dc 0 ac 1

* STAGE ONE
G1 X 0 IN 0 {gm1}
R1 X 0 {r1}
C1 X 0 {c1}

* STAGE TWO
G2 Y 0 X 0 {gm2}
R2 Y 0 {r2}
C2 Y 0 {c2}

* ACTIVE FEEDBACK
* Current gmf v(Y) flows into X, so that with the inversion of stage two the loop is negative.
GF 0 X Y 0 {gmf}

.ac dec 1000 1k 100g

.control
run

* The two inversions leave the low-frequency phase at 0, and the core's phase passes -90 degrees
* at its natural frequency, where its gain is A0 / (2 zeta).
let phase_deg = 180 / pi * cph(v(Y))
let magnitude = vm(Y)
meas ac gain_low find magnitude at=1k >> measures.txt
meas ac natural when phase_deg=-90 >> measures.txt
meas ac gain_natural find magnitude when phase_deg=-90 >> measures.txt
let gain = gain_low
let f_n_hz = natural
let zeta = gain_low / (2 * gain_natural)
print gain f_n_hz zeta
.endc
.end
