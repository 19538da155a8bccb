Input-referred noise of the differential TIA input, for the floating source between the inputs
.param rf=2k gm=20m gamma=1 ct=0.9p bw=1.5g
.temp 26.85

* NOISE INPUT
IIN INP INN dc 0 ac 1

* VIRTUAL GROUNDS
* Zero-volt sources stand for the ideal inputs and sense the current into each.
VSENSEP INP 0 0
VSENSEN INN 0 0

* FEEDBACK RESISTORS
RFP INP 0 {rf}
RFN INN 0 {rf}

* INPUT DEVICES
* A resistor of Gamma/gm alone on its node gives the channel's noise voltage 4kT Gamma/gm, which
* the E source copies in series with CT, so that its current flows into the virtual ground.
RCHANNELP GATEP 0 {gamma/gm}
EGATEP DRIVEP 0 GATEP 0 1
CTP INP DRIVEP {ct}
RCHANNELN GATEN 0 {gamma/gm}
EGATEN DRIVEN 0 GATEN 0 1
CTN INN DRIVEN {ct}

* DIFFERENCE OF THE INPUT CURRENTS
HP OUT MIDDLE VSENSEP 1
HN MIDDLE 0 VSENSEN -1

* The last argument asks for each device's integrated noise.
.noise v(OUT) IIN lin 1001 1 {bw} 1

.control
run
setplot noise2
print inoise_total inoise_total_rfp inoise_total_rfn inoise_total_rchannelp inoise_total_rchanneln
.endc
.end
