Runner test, a figure that is not a number
XDIVIDER TOP MID 0 divider
VTOP TOP 0 {vdd}
.control
op
echo "mid_v = nan"
.endc
.end
