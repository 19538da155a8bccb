Shunt-feedback half circuit with the Cherry-Hooper core, for its closed-loop poles
.param gm1=10m gm2=10m gmf=0.4m r1=1k c1=100f r2=500 c2=300f rf=5k ct=1p

* INPUT
IIN 0 INP dc 0 ac 1
CT INP 0 {ct}

* CORE
G1 X 0 INP 0 {gm1}
R1 X 0 {r1}
C1 X 0 {c1}
G2 Y 0 X 0 {gm2}
R2 Y 0 {r2}
C2 Y 0 {c2}
GF 0 X Y 0 {gmf}

* BUFFER AND FEEDBACK
* The core does not invert, so the buffer does, and RF does not load the core.
EOUT OUT 0 Y 0 -1
RF OUT INP {rf}

.control
pz INP 0 OUT 0 cur pol
let pole_1_re = real(pole(1))
let pole_1_im = imag(pole(1))
let pole_2_re = real(pole(2))
let pole_2_im = imag(pole(2))
let pole_3_re = real(pole(3))
let pole_3_im = imag(pole(3))
print pole_1_re pole_1_im pole_2_re pole_2_im pole_3_re pole_3_im
.endc
.end
