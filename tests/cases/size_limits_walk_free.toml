# A test specification of our own: ours without the stretch peaking row, so that the sizer's search
# with the walk as a target is free to peak. reports/tia/timing.md runs the sizer on it.
kind = "analog"
kit = "ihp-sg13g2"

# CORNERS
[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ff"
process = "ff"
vdd = 1.2
temp = 27
res = "bcs"
cap = "bcs"

[[corner]]
name = "ss"
process = "ss"
vdd = 1.2
temp = 27
res = "wcs"
cap = "wcs"

[[corner]]
name = "fs"
process = "fs"
vdd = 1.2
temp = 27

[[corner]]
name = "sf"
process = "sf"
vdd = 1.2
temp = 27

# BINDING ROWS
[[spec]]
name = "transimpedance"
figure = "ac.zt_kohm"
min = 3.0
unit = "kOhm"
about = "differential output per ampere of a floating source from INN to INP, at 10 MHz, 0.5 pF per input"
cell = "tia"
at = {temp = [-40, 27, 85]}

[[spec]]
name = "bandwidth"
figure = "ac.bw_mhz"
min = 700
unit = "MHz"
about = "-3 dB from the 10 MHz value, 0.5 pF per input"
cell = "tia"
at = {temp = [-40, 27, 85]}

[[spec]]
name = "input_noise"
figure = "noise.in_na"
max = 300
unit = "nA"
about = "rms, referred to the floating input source, output noise from 1 kHz to 2 GHz over the 10 MHz transimpedance"
cell = "tia"
at = {temp = [-40, 27, 85]}

[[spec]]
name = "supply_current"
figure = "ac.idd_ma"
max = 10
unit = "mA"
about = "active, from VDD at 1.2 V"
cell = "tia"
at = {temp = [-40, 27, 85]}

[[spec]]
name = "settling"
figure = "startup.settle_ns"
max = 300
unit = "ns"
about = "from the PD release edge until both outputs stay within 2 % of their final value"
cell = "tia"
at = {temp = [-40, 27, 85]}

[[spec]]
name = "powerdown_current"
figure = "powerdown.ipd_ua"
max = 5
unit = "uA"
about = "from VDD with PD asserted"
cell = "tia"
at = {temp = [-40, 27, 85]}

# STRETCH ROWS
[[spec]]
name = "walk_error"
figure = "walk.walk_ps"
max = 300
unit = "ps"
about = "fixed threshold, 300 ps FWHM pulses over a 1:100 range"
cell = "tia"
stretch = true
at = {temp = [-40, 27, 85]}

[[spec]]
name = "jitter"
figure = "jitter.jitter_ps"
max = 10
unit = "ps"
about = "rms, at SNR 100 (peak output over output rms noise), threshold at half the peak"
cell = "tia"
stretch = true
corners = ["tt"]
reason = "the trnoise bench takes minutes a point, so CI runs it at tt and the characterisation covers every corner"
at = {temp = [27]}

[[spec]]
name = "offset_sigma"
figure = "offset.vos_mv"
max = 5
unit = "mV"
about = "differential output offset, standard deviation over 40 mismatch samples"
cell = "tia"
stretch = true
samples = 40
statistic = "sigma"
at = {temp = [27]}
