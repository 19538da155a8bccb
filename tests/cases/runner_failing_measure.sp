Runner test, a measure that cannot succeed
XDIVIDER TOP MID 0 divider
VTOP TOP 0 PWL(0 0 1n {vdd})
.control
tran 10p 2n
meas tran t_high when v(MID)=5 rise=1
print t_high
.endc
.end
