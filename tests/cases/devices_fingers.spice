* NMOS and PMOS at L 0.13 um in 1 to 40 fingers of 2 and 4 um, for the finger correction in devices.tcl.
* In each pair XG has its gate driven and XD its drain, and VH holds XD's gate so that its current is XD's own.
VG_n_1_2 g_n_1_2 gate_n dc 0 ac 1
XG_n_1_2 drain_n g_n_1_2 0 0 sg13_lv_nmos w=2u l=0.13u ng=1
VD_n_1_2 d_n_1_2 drain_n dc 0 ac 1
VH_n_1_2 h_n_1_2 gate_n dc 0
XD_n_1_2 d_n_1_2 h_n_1_2 0 0 sg13_lv_nmos w=2u l=0.13u ng=1
VG_n_1_4 g_n_1_4 gate_n dc 0 ac 1
XG_n_1_4 drain_n g_n_1_4 0 0 sg13_lv_nmos w=4u l=0.13u ng=1
VD_n_1_4 d_n_1_4 drain_n dc 0 ac 1
VH_n_1_4 h_n_1_4 gate_n dc 0
XD_n_1_4 d_n_1_4 h_n_1_4 0 0 sg13_lv_nmos w=4u l=0.13u ng=1
VG_n_2_2 g_n_2_2 gate_n dc 0 ac 1
XG_n_2_2 drain_n g_n_2_2 0 0 sg13_lv_nmos w=4u l=0.13u ng=2
VD_n_2_2 d_n_2_2 drain_n dc 0 ac 1
VH_n_2_2 h_n_2_2 gate_n dc 0
XD_n_2_2 d_n_2_2 h_n_2_2 0 0 sg13_lv_nmos w=4u l=0.13u ng=2
VG_n_2_4 g_n_2_4 gate_n dc 0 ac 1
XG_n_2_4 drain_n g_n_2_4 0 0 sg13_lv_nmos w=8u l=0.13u ng=2
VD_n_2_4 d_n_2_4 drain_n dc 0 ac 1
VH_n_2_4 h_n_2_4 gate_n dc 0
XD_n_2_4 d_n_2_4 h_n_2_4 0 0 sg13_lv_nmos w=8u l=0.13u ng=2
VG_n_3_2 g_n_3_2 gate_n dc 0 ac 1
XG_n_3_2 drain_n g_n_3_2 0 0 sg13_lv_nmos w=6u l=0.13u ng=3
VD_n_3_2 d_n_3_2 drain_n dc 0 ac 1
VH_n_3_2 h_n_3_2 gate_n dc 0
XD_n_3_2 d_n_3_2 h_n_3_2 0 0 sg13_lv_nmos w=6u l=0.13u ng=3
VG_n_3_4 g_n_3_4 gate_n dc 0 ac 1
XG_n_3_4 drain_n g_n_3_4 0 0 sg13_lv_nmos w=12u l=0.13u ng=3
VD_n_3_4 d_n_3_4 drain_n dc 0 ac 1
VH_n_3_4 h_n_3_4 gate_n dc 0
XD_n_3_4 d_n_3_4 h_n_3_4 0 0 sg13_lv_nmos w=12u l=0.13u ng=3
VG_n_4_2 g_n_4_2 gate_n dc 0 ac 1
XG_n_4_2 drain_n g_n_4_2 0 0 sg13_lv_nmos w=8u l=0.13u ng=4
VD_n_4_2 d_n_4_2 drain_n dc 0 ac 1
VH_n_4_2 h_n_4_2 gate_n dc 0
XD_n_4_2 d_n_4_2 h_n_4_2 0 0 sg13_lv_nmos w=8u l=0.13u ng=4
VG_n_4_4 g_n_4_4 gate_n dc 0 ac 1
XG_n_4_4 drain_n g_n_4_4 0 0 sg13_lv_nmos w=16u l=0.13u ng=4
VD_n_4_4 d_n_4_4 drain_n dc 0 ac 1
VH_n_4_4 h_n_4_4 gate_n dc 0
XD_n_4_4 d_n_4_4 h_n_4_4 0 0 sg13_lv_nmos w=16u l=0.13u ng=4
VG_n_8_2 g_n_8_2 gate_n dc 0 ac 1
XG_n_8_2 drain_n g_n_8_2 0 0 sg13_lv_nmos w=16u l=0.13u ng=8
VD_n_8_2 d_n_8_2 drain_n dc 0 ac 1
VH_n_8_2 h_n_8_2 gate_n dc 0
XD_n_8_2 d_n_8_2 h_n_8_2 0 0 sg13_lv_nmos w=16u l=0.13u ng=8
VG_n_8_4 g_n_8_4 gate_n dc 0 ac 1
XG_n_8_4 drain_n g_n_8_4 0 0 sg13_lv_nmos w=32u l=0.13u ng=8
VD_n_8_4 d_n_8_4 drain_n dc 0 ac 1
VH_n_8_4 h_n_8_4 gate_n dc 0
XD_n_8_4 d_n_8_4 h_n_8_4 0 0 sg13_lv_nmos w=32u l=0.13u ng=8
VG_n_16_2 g_n_16_2 gate_n dc 0 ac 1
XG_n_16_2 drain_n g_n_16_2 0 0 sg13_lv_nmos w=32u l=0.13u ng=16
VD_n_16_2 d_n_16_2 drain_n dc 0 ac 1
VH_n_16_2 h_n_16_2 gate_n dc 0
XD_n_16_2 d_n_16_2 h_n_16_2 0 0 sg13_lv_nmos w=32u l=0.13u ng=16
VG_n_16_4 g_n_16_4 gate_n dc 0 ac 1
XG_n_16_4 drain_n g_n_16_4 0 0 sg13_lv_nmos w=64u l=0.13u ng=16
VD_n_16_4 d_n_16_4 drain_n dc 0 ac 1
VH_n_16_4 h_n_16_4 gate_n dc 0
XD_n_16_4 d_n_16_4 h_n_16_4 0 0 sg13_lv_nmos w=64u l=0.13u ng=16
VG_n_19_2 g_n_19_2 gate_n dc 0 ac 1
XG_n_19_2 drain_n g_n_19_2 0 0 sg13_lv_nmos w=38u l=0.13u ng=19
VD_n_19_2 d_n_19_2 drain_n dc 0 ac 1
VH_n_19_2 h_n_19_2 gate_n dc 0
XD_n_19_2 d_n_19_2 h_n_19_2 0 0 sg13_lv_nmos w=38u l=0.13u ng=19
VG_n_19_4 g_n_19_4 gate_n dc 0 ac 1
XG_n_19_4 drain_n g_n_19_4 0 0 sg13_lv_nmos w=76u l=0.13u ng=19
VD_n_19_4 d_n_19_4 drain_n dc 0 ac 1
VH_n_19_4 h_n_19_4 gate_n dc 0
XD_n_19_4 d_n_19_4 h_n_19_4 0 0 sg13_lv_nmos w=76u l=0.13u ng=19
VG_n_40_2 g_n_40_2 gate_n dc 0 ac 1
XG_n_40_2 drain_n g_n_40_2 0 0 sg13_lv_nmos w=80u l=0.13u ng=40
VD_n_40_2 d_n_40_2 drain_n dc 0 ac 1
VH_n_40_2 h_n_40_2 gate_n dc 0
XD_n_40_2 d_n_40_2 h_n_40_2 0 0 sg13_lv_nmos w=80u l=0.13u ng=40
VG_n_40_4 g_n_40_4 gate_n dc 0 ac 1
XG_n_40_4 drain_n g_n_40_4 0 0 sg13_lv_nmos w=160u l=0.13u ng=40
VD_n_40_4 d_n_40_4 drain_n dc 0 ac 1
VH_n_40_4 h_n_40_4 gate_n dc 0
XD_n_40_4 d_n_40_4 h_n_40_4 0 0 sg13_lv_nmos w=160u l=0.13u ng=40
VG_p_1_2 g_p_1_2 gate_p dc 0 ac 1
XG_p_1_2 drain_p g_p_1_2 0 0 sg13_lv_pmos w=2u l=0.13u ng=1
VD_p_1_2 d_p_1_2 drain_p dc 0 ac 1
VH_p_1_2 h_p_1_2 gate_p dc 0
XD_p_1_2 d_p_1_2 h_p_1_2 0 0 sg13_lv_pmos w=2u l=0.13u ng=1
VG_p_1_4 g_p_1_4 gate_p dc 0 ac 1
XG_p_1_4 drain_p g_p_1_4 0 0 sg13_lv_pmos w=4u l=0.13u ng=1
VD_p_1_4 d_p_1_4 drain_p dc 0 ac 1
VH_p_1_4 h_p_1_4 gate_p dc 0
XD_p_1_4 d_p_1_4 h_p_1_4 0 0 sg13_lv_pmos w=4u l=0.13u ng=1
VG_p_2_2 g_p_2_2 gate_p dc 0 ac 1
XG_p_2_2 drain_p g_p_2_2 0 0 sg13_lv_pmos w=4u l=0.13u ng=2
VD_p_2_2 d_p_2_2 drain_p dc 0 ac 1
VH_p_2_2 h_p_2_2 gate_p dc 0
XD_p_2_2 d_p_2_2 h_p_2_2 0 0 sg13_lv_pmos w=4u l=0.13u ng=2
VG_p_2_4 g_p_2_4 gate_p dc 0 ac 1
XG_p_2_4 drain_p g_p_2_4 0 0 sg13_lv_pmos w=8u l=0.13u ng=2
VD_p_2_4 d_p_2_4 drain_p dc 0 ac 1
VH_p_2_4 h_p_2_4 gate_p dc 0
XD_p_2_4 d_p_2_4 h_p_2_4 0 0 sg13_lv_pmos w=8u l=0.13u ng=2
VG_p_3_2 g_p_3_2 gate_p dc 0 ac 1
XG_p_3_2 drain_p g_p_3_2 0 0 sg13_lv_pmos w=6u l=0.13u ng=3
VD_p_3_2 d_p_3_2 drain_p dc 0 ac 1
VH_p_3_2 h_p_3_2 gate_p dc 0
XD_p_3_2 d_p_3_2 h_p_3_2 0 0 sg13_lv_pmos w=6u l=0.13u ng=3
VG_p_3_4 g_p_3_4 gate_p dc 0 ac 1
XG_p_3_4 drain_p g_p_3_4 0 0 sg13_lv_pmos w=12u l=0.13u ng=3
VD_p_3_4 d_p_3_4 drain_p dc 0 ac 1
VH_p_3_4 h_p_3_4 gate_p dc 0
XD_p_3_4 d_p_3_4 h_p_3_4 0 0 sg13_lv_pmos w=12u l=0.13u ng=3
VG_p_4_2 g_p_4_2 gate_p dc 0 ac 1
XG_p_4_2 drain_p g_p_4_2 0 0 sg13_lv_pmos w=8u l=0.13u ng=4
VD_p_4_2 d_p_4_2 drain_p dc 0 ac 1
VH_p_4_2 h_p_4_2 gate_p dc 0
XD_p_4_2 d_p_4_2 h_p_4_2 0 0 sg13_lv_pmos w=8u l=0.13u ng=4
VG_p_4_4 g_p_4_4 gate_p dc 0 ac 1
XG_p_4_4 drain_p g_p_4_4 0 0 sg13_lv_pmos w=16u l=0.13u ng=4
VD_p_4_4 d_p_4_4 drain_p dc 0 ac 1
VH_p_4_4 h_p_4_4 gate_p dc 0
XD_p_4_4 d_p_4_4 h_p_4_4 0 0 sg13_lv_pmos w=16u l=0.13u ng=4
VG_p_8_2 g_p_8_2 gate_p dc 0 ac 1
XG_p_8_2 drain_p g_p_8_2 0 0 sg13_lv_pmos w=16u l=0.13u ng=8
VD_p_8_2 d_p_8_2 drain_p dc 0 ac 1
VH_p_8_2 h_p_8_2 gate_p dc 0
XD_p_8_2 d_p_8_2 h_p_8_2 0 0 sg13_lv_pmos w=16u l=0.13u ng=8
VG_p_8_4 g_p_8_4 gate_p dc 0 ac 1
XG_p_8_4 drain_p g_p_8_4 0 0 sg13_lv_pmos w=32u l=0.13u ng=8
VD_p_8_4 d_p_8_4 drain_p dc 0 ac 1
VH_p_8_4 h_p_8_4 gate_p dc 0
XD_p_8_4 d_p_8_4 h_p_8_4 0 0 sg13_lv_pmos w=32u l=0.13u ng=8
VG_p_16_2 g_p_16_2 gate_p dc 0 ac 1
XG_p_16_2 drain_p g_p_16_2 0 0 sg13_lv_pmos w=32u l=0.13u ng=16
VD_p_16_2 d_p_16_2 drain_p dc 0 ac 1
VH_p_16_2 h_p_16_2 gate_p dc 0
XD_p_16_2 d_p_16_2 h_p_16_2 0 0 sg13_lv_pmos w=32u l=0.13u ng=16
VG_p_16_4 g_p_16_4 gate_p dc 0 ac 1
XG_p_16_4 drain_p g_p_16_4 0 0 sg13_lv_pmos w=64u l=0.13u ng=16
VD_p_16_4 d_p_16_4 drain_p dc 0 ac 1
VH_p_16_4 h_p_16_4 gate_p dc 0
XD_p_16_4 d_p_16_4 h_p_16_4 0 0 sg13_lv_pmos w=64u l=0.13u ng=16
VG_p_19_2 g_p_19_2 gate_p dc 0 ac 1
XG_p_19_2 drain_p g_p_19_2 0 0 sg13_lv_pmos w=38u l=0.13u ng=19
VD_p_19_2 d_p_19_2 drain_p dc 0 ac 1
VH_p_19_2 h_p_19_2 gate_p dc 0
XD_p_19_2 d_p_19_2 h_p_19_2 0 0 sg13_lv_pmos w=38u l=0.13u ng=19
VG_p_19_4 g_p_19_4 gate_p dc 0 ac 1
XG_p_19_4 drain_p g_p_19_4 0 0 sg13_lv_pmos w=76u l=0.13u ng=19
VD_p_19_4 d_p_19_4 drain_p dc 0 ac 1
VH_p_19_4 h_p_19_4 gate_p dc 0
XD_p_19_4 d_p_19_4 h_p_19_4 0 0 sg13_lv_pmos w=76u l=0.13u ng=19
VG_p_40_2 g_p_40_2 gate_p dc 0 ac 1
XG_p_40_2 drain_p g_p_40_2 0 0 sg13_lv_pmos w=80u l=0.13u ng=40
VD_p_40_2 d_p_40_2 drain_p dc 0 ac 1
VH_p_40_2 h_p_40_2 gate_p dc 0
XD_p_40_2 d_p_40_2 h_p_40_2 0 0 sg13_lv_pmos w=80u l=0.13u ng=40
VG_p_40_4 g_p_40_4 gate_p dc 0 ac 1
XG_p_40_4 drain_p g_p_40_4 0 0 sg13_lv_pmos w=160u l=0.13u ng=40
VD_p_40_4 d_p_40_4 drain_p dc 0 ac 1
VH_p_40_4 h_p_40_4 gate_p dc 0
XD_p_40_4 d_p_40_4 h_p_40_4 0 0 sg13_lv_pmos w=160u l=0.13u ng=40
