* Three rppd of the sizer's kinds, each to its own 0 V source, for the resistance check.
.subckt size_rppd A VSS
XR1 A B1 VSS rppd w=1u l=7.8u m=1 b=0
XR2 A B2 VSS rppd w=6u l=5.8u m=1 b=0
XR3 A B3 VSS rppd w=0.5u l=10u m=1 b=0
V1 B1 VSS 0
V2 B2 VSS 0
V3 B3 VSS 0
.ends
