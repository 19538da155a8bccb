# A test specification of our own: the fast specification with a stretch peaking row of at most -0.1 dB. Peaking is never
# below 0 dB, so no design meets the row, and the sizer must print it as missed without refusing.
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
min = 2.0
unit = "kOhm"
about = "differential output per ampere of a floating source from INN to INP, at 10 MHz, 0.3 pF per input"
cell = "tia"
at = {temp = [-40, 27, 85]}

[[spec]]
name = "bandwidth"
figure = "ac.bw_mhz"
min = 1000
unit = "MHz"
about = "-3 dB from the 10 MHz value, 0.3 pF per input"
cell = "tia"
at = {temp = [-40, 27, 85]}

[[spec]]
name = "input_noise"
figure = "noise.in_na"
max = 400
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

# STRETCH ROW
[[spec]]
name = "peaking"
figure = "ac.peaking_db"
max = -0.1
unit = "dB"
about = "most gain above the 10 MHz value, 0.3 pF per input"
cell = "tia"
stretch = true
at = {temp = [-40, 27, 85]}
