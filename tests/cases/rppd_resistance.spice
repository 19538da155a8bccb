* One rppd of the feedback resistor's size, for the resistance check.
.subckt rppd_one A B VSS
XR1 A B VSS rppd w=1u l=7.8u m=1 b=0
.ends
