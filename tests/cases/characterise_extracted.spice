* A short extracted-style netlist: the input pair in two fingers a side, a dummy and a tail.
.subckt tia INP INN OUTP OUTN PD VDD VSS
X0 tail INP__label0xt1 xn VSS sg13_lv_nmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=0.13u pre_layout=0
X1 xn INP__label0xt2 tail VSS sg13_lv_nmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=0.13u pre_layout=0
X2 tail INN xp VSS sg13_lv_nmos w=4u l=0.13u pre_layout=0
X3 xp INN__label1xt3 tail VSS sg13_lv_nmos w=4u l=0.13u pre_layout=0
X4 VSS VSS VSS VSS sg13_lv_nmos w=4u l=0.13u pre_layout=0
X5 tail vbn VSS VSS sg13_lv_nmos w=8u l=0.13u pre_layout=0
X6 VDD__label5xt3 INPX VSS rppd l=5.45u w=1u postsim=1
X7 xn pdi VDD VDD sg13_lv_pmos w=2u l=0.13u pre_layout=0
C0 INP__label0xt1 VSS 1.2f
.ends
