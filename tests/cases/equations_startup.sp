Start-up: the bias node charged by a clamped current, then a slow and a fast signal node
.param cbias=2p dv=0.5 ibias=100u taper=1m r_slow=3k c_slow=1p r_fast=1k c_fast=0.5p

* BIAS NODE
* The clamp tapers the current to zero over the last millivolt, since a hard switch at dV chatters
* and stalls the time step. The drive follows the taper, an exponential of time constant C taper / I
* that starts that long before C dV / I, so the signal nodes see nearly a step at C dV / I.
CBIAS BIAS 0 {cbias}
BCHARGE 0 BIAS i = ibias * min(1, max(0, (dv - v(BIAS)) / taper))
BDRIVE DRIVE 0 v = 1 - min(1, max(0, (dv - v(BIAS)) / taper))

* SIGNAL NODES
RSLOW DRIVE SLOW {r_slow}
CSLOW SLOW 0 {c_slow}
RFAST DRIVE FAST {r_fast}
CFAST FAST 0 {c_fast}

* The bias node has no dc path, so the start is set rather than solved.
.ic v(BIAS)=0 v(SLOW)=0 v(FAST)=0
.tran 5p 40n 0 5p

.control
* Keep the initial transient solution out of the log.
set noinit
run
meas tran drive_half when v(DRIVE)=0.5 rise=1 >> measures.txt
meas tran slow_settled when v(SLOW)=0.98 rise=1 >> measures.txt
meas tran fast_settled when v(FAST)=0.98 rise=1 >> measures.txt
let ramp_s = drive_half
let slow_s = slow_settled
let fast_s = fast_settled
print ramp_s slow_s fast_s
.endc
.end
