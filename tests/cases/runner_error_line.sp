Runner test, a let of a vector that does not exist
XDIVIDER TOP MID 0 divider
VTOP TOP 0 {vdd}
.control
op
let mid_v = v(MID)
let missing = v(NOWHERE)
print mid_v
.endc
.end
