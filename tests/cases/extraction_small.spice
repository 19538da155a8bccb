* A flat netlist in the form that Magic's ext2spice writes, with the TIA's signal devices, a few
* capacitors whose half-circuit sums tests/size_layout.test works by hand, and a floating net a_7#.

.subckt tia_flat INP INN OUTP OUTN PD VDD VSS
X0 a_1# INP a_3# VSS sg13_lv_nmos ad=0.931p pd=5.28u as=1.666p ps=10.48u w=4.9u l=0.14u
X1 a_3# INN a_2# VSS sg13_lv_nmos ad=0 pd=0 as=0 ps=0 w=4.9u l=0.14u
X2 OUTP a_1# a_4# VSS sg13_lv_nmos ad=0.722p pd=4.18u as=0.722p ps=4.18u w=3.8u l=0.15u
X3 a_4# a_2# OUTN VSS sg13_lv_nmos ad=0.722p pd=4.18u as=0.722p ps=4.18u w=3.8u l=0.15u
X4 a_1# OUTN a_5# VSS sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.17u
X5 a_5# OUTP a_2# VSS sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.17u
X6 a_3# a_6# VSS VSS sg13_lv_nmos ad=0.741p pd=4.28u as=0.741p ps=4.28u w=3.9u l=0.13u
X7 VSS a_6# a_4# VSS sg13_lv_nmos ad=0.684p pd=3.98u as=0.684p ps=3.98u w=3.6u l=0.13u
X8 a_5# a_6# VSS VSS sg13_lv_nmos ad=0.442p pd=3.28u as=0.442p ps=3.28u w=1.3u l=0.13u
X9 a_6# a_6# VSS VSS sg13_lv_nmos ad=1.36p pd=8.68u as=0.76p ps=4.38u w=4u l=0.13u
X10 VDD a_1# VSS rppd l=5.8u w=1u
X11 VDD a_2# VSS rppd l=5.8u w=1u
X12 OUTN INP VSS rppd l=8.5u w=1u
X13 OUTP INN VSS rppd l=8.5u w=1u
X14 a_6# VSS cap_cmim l=10u w=10u
C0 a_1# VSS 10f $ **FLOATING
C1 a_2# VSS 12f
C2 a_1# OUTP 2f
C3 OUTN a_2# 2.4f
C4 a_1# a_2# 3f
C5 INP a_1# 1f
C6 a_2# INN 1.2f
C7 a_1# OUTN 0.5f
C8 OUTP a_2# 0.7f
C9 a_7# a_1# 0.1f
C10 a_7# VSS 1f
C11 a_3# a_1# 4f
C12 a_3# a_2# 4f
C13 INP VSS 5f
C14 INN VSS 5f
C15 OUTP VSS 6f
C16 OUTN VSS 0.006p
.ends
