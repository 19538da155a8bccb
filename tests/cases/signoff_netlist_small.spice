* A netlist in the form of signoff's extracted netlist, whose net pieces carry Magic's names of
* tests/cases/extraction_small.spice with a_1# as a_10_1# and a_2# as a_10_2#, for
* reports/tia/wiring_totals.tcl. Its sums by hand are in tests/size_layout.test.
.subckt tia INP INN OUTP OUTN PD VDD VSS
R0 net_1_2__a_10_1t0 net_1_2__a_10_1n3 10.5
Cw0 net_1_2__a_10_1t0 VSS__label6xt1 6e-15
Cw1 net_1_2__a_10_1n3 VSS__label6xt0 4e-15
Cw2 net_3_4__a_10_2t0 VSS__label6xt1 1.2e-14
Cw3 net_1_2__a_10_1t0 OUTP__label2xt0 2e-15
Cw4 OUTN__label3xt0 net_3_4__a_10_2t0 2e-15
.ends tia
