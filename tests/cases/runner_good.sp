Runner test, a divider fed from vdd
XDIVIDER TOP MID 0 divider
VTOP TOP 0 {vdd}
.control
op
let mid_v = v(MID)
print mid_v
.endc
.end
