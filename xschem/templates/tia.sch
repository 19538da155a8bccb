v {xschem version=3.4.7 file_version=1.2
* Template for bharal schematic. Values are placeholders.
}
G {}
K {}
V {}
S {}
E {}
T {PD buffer} -1360 -340 0 0 0.4 0.4 {}
T {Bias} -860 -340 0 0 0.4 0.4 {}
T {Input pair} 40 -340 0 0 0.4 0.4 {}
T {Cherry-Hooper stage} 700 -340 0 0 0.4 0.4 {}
T {Active feedback pair} 1200 -340 0 0 0.4 0.4 {}
N -1480 -260 -1300 -260 {}
N -1300 -260 -1100 -260 {}
N -1100 -260 -800 -260 {}
N -800 -260 120 -260 {}
N 120 -260 360 -260 {}
N 360 -260 760 -260 {}
N 760 -260 1000 -260 {}
N -1480 160 -1300 160 {}
N -1300 160 -1100 160 {}
N -1100 160 -800 160 {}
N -800 160 -560 160 {}
N -560 160 -400 160 {}
N -400 160 240 160 {}
N 240 160 880 160 {}
N 880 160 1360 160 {}
N -1300 0 -1300 160 {}
N -1100 0 -1100 160 {}
N -1300 -260 -1300 -100 {}
N -1100 -260 -1100 -100 {}
N -1460 -50 -1360 -50 {}
N -1360 -100 -1340 -100 {}
N -1360 -100 -1360 -50 {}
N -1360 -50 -1360 0 {}
N -1360 0 -1340 0 {}
N -1300 -70 -1300 -50 {}
N -1300 -50 -1300 -30 {}
N -1300 -50 -1160 -50 {}
N -1160 -100 -1140 -100 {}
N -1160 -100 -1160 -50 {}
N -1160 -50 -1160 0 {}
N -1160 0 -1140 0 {}
N -1100 -70 -1100 -50 {}
N -1100 -50 -1100 -30 {}
N -1100 -50 -1020 -50 {}
N -800 0 -800 160 {}
N -560 0 -560 160 {}
N -800 -260 -800 -200 {}
N -880 -200 -840 -200 {}
N -800 -170 -800 -150 {}
N -800 -90 -800 -60 {}
N -800 -60 -800 -30 {}
N -860 -60 -800 -60 {}
N -860 -60 -860 0 {}
N -860 0 -840 0 {}
N -800 -60 -560 -60 {}
N -560 -60 -400 -60 {}
N -560 -60 -560 -30 {}
N -400 -60 -400 -30 {}
N -640 0 -600 0 {}
N -400 30 -400 160 {}
N 120 0 130 0 {}
N 130 0 130 40 {}
N 350 0 360 0 {}
N 350 0 350 40 {}
N 240 130 240 160 {}
N 120 -260 120 -230 {}
N 360 -260 360 -230 {}
N 120 -170 120 -30 {}
N 360 -170 360 -30 {}
N -60 0 0 0 {}
N 0 0 80 0 {}
N 0 -30 0 0 {}
N 480 0 540 0 {}
N 400 0 480 0 {}
N 480 -30 480 0 {}
N 120 30 120 60 {}
N 120 60 240 60 {}
N 240 60 360 60 {}
N 360 30 360 60 {}
N 240 60 240 100 {}
N 160 130 200 130 {}
N 760 0 770 0 {}
N 770 0 770 40 {}
N 990 0 1000 0 {}
N 990 0 990 40 {}
N 880 130 880 160 {}
N 760 -260 760 -230 {}
N 1000 -260 1000 -230 {}
N 760 -170 760 -30 {}
N 1000 -170 1000 -30 {}
N 680 0 720 0 {}
N 1040 0 1080 0 {}
N 760 30 760 60 {}
N 760 60 880 60 {}
N 880 60 1000 60 {}
N 1000 30 1000 60 {}
N 880 60 880 100 {}
N 800 130 840 130 {}
N 1260 0 1270 0 {}
N 1270 0 1270 40 {}
N 1450 0 1460 0 {}
N 1450 0 1450 40 {}
N 1360 130 1360 160 {}
N 1260 -70 1260 -30 {}
N 1460 -70 1460 -30 {}
N 1180 0 1220 0 {}
N 1500 0 1540 0 {}
N 1260 30 1260 60 {}
N 1260 60 1360 60 {}
N 1360 60 1460 60 {}
N 1460 30 1460 60 {}
N 1360 60 1360 100 {}
N 1280 130 1320 130 {}
C {ipin.sym} -60 0 0 0 {name=p_INP lab=INP}
C {ipin.sym} 540 0 0 1 {name=p_INN lab=INN}
C {opin.sym} 1640 -160 0 0 {name=p_OUTP lab=OUTP}
C {opin.sym} 1640 -120 0 0 {name=p_OUTN lab=OUTN}
C {ipin.sym} -1460 -50 0 0 {name=p_PD lab=PD}
C {iopin.sym} -1480 -260 0 1 {name=p_VDD lab=VDD}
C {iopin.sym} -1480 160 0 1 {name=p_VSS lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -1320 -100 0 0 {name=MIP1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} -1320 0 0 0 {name=MIN1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} -1120 -100 0 0 {name=MIP2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} -1120 0 0 0 {name=MIN2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -1240 -50 0 1 {name=l1 sig_type=std_logic lab=PDB}
C {lab_pin.sym} -1020 -50 0 1 {name=l2 sig_type=std_logic lab=PDI}
C {sg13g2_pr/sg13_lv_pmos.sym} -820 -200 0 0 {name=MPD
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} -800 -120 0 0 {name=RB
w=1u
l=1u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/sg13_lv_nmos.sym} -820 0 0 0 {name=MB
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} -580 0 0 0 {name=MDN
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} -400 0 0 0 {name=CB
model=cap_cmim
w=5u
l=5u
m=1
spiceprefix=X
}
C {lab_pin.sym} -880 -200 0 0 {name=l3 sig_type=std_logic lab=PDI}
C {lab_pin.sym} -800 -160 0 0 {name=l4 sig_type=std_logic lab=NR}
C {lab_pin.sym} -400 -60 0 1 {name=l5 sig_type=std_logic lab=VBN}
C {lab_pin.sym} -640 0 0 0 {name=l6 sig_type=std_logic lab=PDI}
C {sg13g2_pr/rppd.sym} 120 -200 0 0 {name=RL1N
w=1u
l=1u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 360 -200 0 0 {name=RL1P
w=1u
l=1u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 0 0 0 {name=M1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 130 40 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 0 0 1 {name=M2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 350 40 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 0 -60 0 0 {name=RFP
w=1u
l=1u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 480 -60 0 0 {name=RFN
w=1u
l=1u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 130 0 0 {name=M7
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 120 -100 0 0 {name=l9 sig_type=std_logic lab=XN}
C {lab_pin.sym} 360 -100 0 1 {name=l10 sig_type=std_logic lab=XP}
C {lab_pin.sym} 0 -90 0 0 {name=l11 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 480 -90 0 0 {name=l12 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 240 80 0 1 {name=l13 sig_type=std_logic lab=TAIL1}
C {lab_pin.sym} 160 130 0 0 {name=l14 sig_type=std_logic lab=VBN}
C {sg13g2_pr/rppd.sym} 760 -200 0 0 {name=RL2P
w=1u
l=1u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 1000 -200 0 0 {name=RL2N
w=1u
l=1u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 0 0 0 {name=M3
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 770 40 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 0 0 1 {name=M4
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 990 40 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 130 0 0 {name=M8
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 760 -100 0 0 {name=l17 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1000 -100 0 1 {name=l18 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 680 0 0 0 {name=l19 sig_type=std_logic lab=XN}
C {lab_pin.sym} 1080 0 0 1 {name=l20 sig_type=std_logic lab=XP}
C {lab_pin.sym} 880 80 0 1 {name=l21 sig_type=std_logic lab=TAIL2}
C {lab_pin.sym} 800 130 0 0 {name=l22 sig_type=std_logic lab=VBN}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 0 0 0 {name=M5
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1270 40 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 0 0 1 {name=M6
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1450 40 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 130 0 0 {name=M9
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1260 -70 0 0 {name=l25 sig_type=std_logic lab=XP}
C {lab_pin.sym} 1460 -70 0 1 {name=l26 sig_type=std_logic lab=XN}
C {lab_pin.sym} 1180 0 0 0 {name=l27 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1540 0 0 1 {name=l28 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1360 80 0 1 {name=l29 sig_type=std_logic lab=TAIL3}
C {lab_pin.sym} 1280 130 0 0 {name=l30 sig_type=std_logic lab=VBN}
