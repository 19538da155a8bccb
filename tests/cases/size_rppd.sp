rppd resistance by operating point, for the sizer's formula
X1 A VSS size_rppd
VSS VSS 0 0
VA A 0 0.1

.control
op
let narrow_ohm = 0.1/i(v.x1.v1)
let wide_ohm = 0.1/i(v.x1.v2)
let thin_ohm = 0.1/i(v.x1.v3)
print narrow_ohm wide_ohm thin_ohm
.endc
.end
