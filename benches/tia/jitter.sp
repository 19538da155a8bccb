TIA jitter bench
Xdut INP INN OUTP OUTN PD VDD VSS tia

* SUPPLY AND POWER-DOWN
VDD VDD 0 {vdd}
VSS VSS 0 0
VPD PDDRIVE VSS 0
RPD PDDRIVE PD 1k

* INPUT AND LOAD
CINP INP VSS 0.5p
CINN INN VSS 0.5p
COUTP OUTP VSS 50f
COUTN OUTN VSS 50f

* NOISE SOURCES
* GNOISEP pushes current into INP and GNOISEN into INN, each its gain times a Gaussian voltage of
* 1 V rms that trrandom holds for 50 ps. The control section sets the gains.
* The specification names trnoise, but ngspice 45's trnoise does not repeat under a fixed seed, so
* the bench uses trrandom, which does.
VNOISEP NOISEP 0 dc 0 ac 1 trrandom(2 50p 0 1 0)
VNOISEN NOISEN 0 dc 0 ac 1 trrandom(2 50p 0 1 0)
GNOISEP VSS INP NOISEP 0 1
GNOISEN VSS INN NOISEN 0 1

* PULSES
* GPULSE pushes its gain times SHAPE into INP and out of INN. The run is a count of periods, the
* first without a pulse.
.param period=5n pulses=200
.csparam period={period}
.csparam pulses={pulses}
GPULSE INN INP SHAPE 0 0

.control
* The initial transient solution table would fill the log.
set noinit

* OUTPUT NOISE
* The noise bench's analysis at the same point. onoise_total is the output rms from 1 kHz to
* 2 GHz, in V. No input source bears on it.
noise v(OUTP,OUTN) VNOISEP dec 100 1k 2g
let noise_v = onoise_total
set noise_v = $&noise_v
save v(OUTP) v(OUTN)

* SOURCE DENSITY
* A Gaussian held for 50 ps has the one-sided density 2 sigma^2 (50 ps) sinc^2(pi f 50 ps), and the
* two sources add in power at the output. Each source's sigma makes the output rms that of the
* noise analysis. The transfers run to 20 GHz, where the held steps have their first null.
alter GNOISEN gain=0
ac dec 100 1k 20g
let weight = (sin(pi*real(frequency)*50p)/(pi*real(frequency)*50p))^2
let power = integ(weight*mag(v(OUTP)-v(OUTN))^2)
let transfer = power[length(power)-1]
set first = $&transfer
alter GNOISEP gain=0
alter GNOISEN gain=1
ac dec 100 1k 20g
let weight = (sin(pi*real(frequency)*50p)/(pi*real(frequency)*50p))^2
let power = integ(weight*mag(v(OUTP)-v(OUTN))^2)
let transfer = power[length(power)-1]
let sigma_a = $noise_v/sqrt(2*50p*($first + transfer))
let density_pa = sigma_a*sqrt(2*50p)*1e12
set noise_gain = $&sigma_a
print density_pa

* PULSE AMPLITUDE
* A noiseless pulse in the second period. A first run at 2 uA, where the amplifier is linear,
* scales the amplitude to the SNR, and one more run corrects it for the amplifier's compression.
alter GNOISEN gain=0
let stop = 2*period
set stop = $&stop
set amplitude = 2u
repeat 2
  alter GPULSE gain=$amplitude
  tran 5p $stop 0 50p
  let sig = v(OUTP)-v(OUTN)
  meas tran base find sig at=$&period >> measures.txt
  let sig = sig - base
  meas tran peak max sig from=$&period >> measures.txt
  let amplitude = $amplitude*100*$noise_v/peak
  set amplitude = $&amplitude
end

* NOISELESS PULSE
* Its peak sets the SNR and the threshold, and its slope at the threshold gives sigma_v / slope.
* Its output before the pulse is the base of the noisy runs too, since a base read on them would
* carry noise.
alter GPULSE gain=$amplitude
tran 5p $stop 0 50p
let sig = v(OUTP)-v(OUTN)
meas tran base find sig at=$&period >> measures.txt
set base = $&base
let sig = sig - base
meas tran peak max sig from=$&period >> measures.txt
let threshold = peak/2
let below = 0.45*peak
let above = 0.55*peak
let centre = 1.5*period
meas tran clean_cross when sig=$&threshold rise=1 from=$&period >> measures.txt
meas tran cross_below when sig=$&below rise=1 from=$&period >> measures.txt
meas tran cross_above when sig=$&above rise=1 from=$&period >> measures.txt
set threshold = $&threshold
let snr = peak/$noise_v
let peak_mv = peak*1e3
let amplitude_ua = $amplitude*1e6
let clean_cross_ps = (clean_cross - centre)*1e12
let slope_mv_per_ps = (above - below)/(cross_above - cross_below)*1e-9
print amplitude_ua peak_mv snr clean_cross_ps slope_mv_per_ps

* STATIC CASE
* Noise alone for 40 periods after the first, its rms about its mean against the noise analysis'.
* A ratio outside 10 % prints no jitter, and the echoed line fails the run.
alter GPULSE gain=0
alter GNOISEP gain=$noise_gain
alter GNOISEN gain=$noise_gain
let stop = 41*period
tran 5p $&stop 0 50p
let sig = v(OUTP)-v(OUTN)
meas tran static_mean avg sig from=$&period >> measures.txt
meas tran static_rms rms sig from=$&period >> measures.txt
let static_mv = sqrt(static_rms^2 - static_mean^2)*1e3
let noise_mv = $noise_v*1e3
let static_ratio = static_mv/noise_mv
print noise_mv static_mv static_ratio
if abs(static_ratio - 1) > 0.1
  echo jitter bench: the static rms is outside 10 % of the noise analysis' and no jitter is read
else

* PULSE TRAIN
* Each pulse's crossing of half the noiseless peak on its rising edge, from its own centre.
  alter GPULSE gain=$amplitude
  let stop = (pulses + 1)*period
  tran 5p $&stop 0 50p
  let sig = v(OUTP)-v(OUTN)-($base)
  let sum = 0
  let squares = 0
  let index = 1
  repeat $&pulses
    let start = index*period
    let end = start + period
    meas tran crossing when sig=$threshold rise=1 from=$&start to=$&end >> measures.txt
    let offset = crossing - start - period/2
    let sum = sum + offset
    let squares = squares + offset^2
    let index = index + 1
  end
  let cross_ps = sum/pulses*1e12
  let jitter_ps = sqrt((squares - sum^2/pulses)/(pulses - 1))*1e12
  print cross_ps jitter_ps
end
.endc
* SHAPE
* The Gaussian of the pulse and walk benches, of unit peak, in a closed form of time that bharal
* pulses writes.
BSHAPE SHAPE 0 V = exp(-pwr(abs(time - {period}*floor(time/{period}) - {period}/2), 2)/(2*pwr(1.27398e-10, 2))) * (time > {period})

.end
