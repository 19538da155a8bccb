Thermal noise current of 1.3 kOhm over 1.5 GHz at 300 K
.param r=1.3k bw=1.5g
.temp 26.85

IIN 0 A dc 0 ac 1
R1 A 0 {r}

* The sweep is linear so that its last point is the bandwidth: a dec sweep stops at its last whole
* step below the stop frequency, which here loses 6 % of the noise power.
.noise v(A) IIN lin 1001 1 {bw}

.control
run
setplot noise2
print inoise_total
.endc
.end
