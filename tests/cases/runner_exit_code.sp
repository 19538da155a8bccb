Runner test, a deck that quits with a non-zero exit code
XDIVIDER TOP MID 0 divider
VTOP TOP 0 {vdd}
.control
op
print v(MID)
quit 3
.endc
.end
