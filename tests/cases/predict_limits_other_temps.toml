# A test specification of our own: the TIA's binding rows at the typical corner only, at 0 and 60 C.
kind = "analog"
kit = "ihp-sg13g2"

# CORNERS
[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

# BINDING ROWS
[[spec]]
name = "transimpedance"
figure = "ac.zt_kohm"
min = 3.0
cell = "tia"
at = {temp = [0, 60]}

[[spec]]
name = "bandwidth"
figure = "ac.bw_mhz"
min = 700
cell = "tia"
at = {temp = [0, 60]}

[[spec]]
name = "input_noise"
figure = "noise.in_na"
max = 300
cell = "tia"
at = {temp = [0, 60]}

[[spec]]
name = "supply_current"
figure = "ac.idd_ma"
max = 10
cell = "tia"
at = {temp = [0, 60]}

[[spec]]
name = "settling"
figure = "startup.settle_ns"
max = 300
cell = "tia"
at = {temp = [0, 60]}

[[spec]]
name = "powerdown_current"
figure = "powerdown.ipd_ua"
max = 5
cell = "tia"
at = {temp = [0, 60]}
