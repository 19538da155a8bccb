Runner test, a transient far longer than any time-out
XDIVIDER TOP MID 0 divider
VTOP TOP 0 {vdd}
.control
tran 1f 1 0 1f
print v(MID)
.endc
.end
