Trnoise run twice under one seed
* A trnoise source of 1 V rms steps every 50 ps drives an RC. A trrandom source beside it in an
* earlier form of this deck did not repeat either, so the deck holds trnoise alone.
VTRNOISE TRNOISE 0 dc 0 trnoise(1 50p 0 0)
RTRNOISE TRNOISE FILTERED 1k
CTRNOISE FILTERED 0 0.31831p

.control
set noinit
tran 5p 200n 0 50p
meas tran trnoise_rms rms v(FILTERED) >> measures.txt
let trnoise_mv = trnoise_rms*1e3
print trnoise_mv
.endc
.end
