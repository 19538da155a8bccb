* Netlist for the runner's tests: a divider of two equal resistors.
.subckt divider TOP MID BOTTOM
RUPPER TOP MID 1k
RLOWER MID BOTTOM 1k
.ends
