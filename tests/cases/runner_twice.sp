Runner test, a figure printed twice
XDIVIDER TOP MID 0 divider
VTOP TOP 0 {vdd}
.control
op
let mid_v = v(MID)
print mid_v
print mid_v
.endc
.end
