* Anicol 4:1 column mux with replica bitline switch

.subckt anicol_colmux BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 RBL DL DLB CSEL0 CSEL1 CSEL2 CSEL3
+ CSEL_N0 CSEL_N1 CSEL_N2 CSEL_N3 RSEL RSEL_N VDDP VSS

* NMOS halves pass V_CL, so they take the conveyor's long channel at W/L 40 (conveyor near 30)
xn_bl0 BL0 CSEL0 DL VSS sg13_lv_nmos w=20u l=0.5u ng=4
xn_bl1 BL1 CSEL1 DL VSS sg13_lv_nmos w=20u l=0.5u ng=4
xn_bl2 BL2 CSEL2 DL VSS sg13_lv_nmos w=20u l=0.5u ng=4
xn_bl3 BL3 CSEL3 DL VSS sg13_lv_nmos w=20u l=0.5u ng=4
xn_blb0 BLB0 CSEL0 DLB VSS sg13_lv_nmos w=20u l=0.5u ng=4
xn_blb1 BLB1 CSEL1 DLB VSS sg13_lv_nmos w=20u l=0.5u ng=4
xn_blb2 BLB2 CSEL2 DLB VSS sg13_lv_nmos w=20u l=0.5u ng=4
xn_blb3 BLB3 CSEL3 DLB VSS sg13_lv_nmos w=20u l=0.5u ng=4

* PMOS halves, for writes only
xp_bl0 BL0 CSEL_N0 DL VDDP sg13_lv_pmos w=2u l=0.13u
xp_bl1 BL1 CSEL_N1 DL VDDP sg13_lv_pmos w=2u l=0.13u
xp_bl2 BL2 CSEL_N2 DL VDDP sg13_lv_pmos w=2u l=0.13u
xp_bl3 BL3 CSEL_N3 DL VDDP sg13_lv_pmos w=2u l=0.13u
xp_blb0 BLB0 CSEL_N0 DLB VDDP sg13_lv_pmos w=2u l=0.13u
xp_blb1 BLB1 CSEL_N1 DLB VDDP sg13_lv_pmos w=2u l=0.13u
xp_blb2 BLB2 CSEL_N2 DLB VDDP sg13_lv_pmos w=2u l=0.13u
xp_blb3 BLB3 CSEL_N3 DLB VDDP sg13_lv_pmos w=2u l=0.13u

* replica bitline, same gate as a column so calibration sees the same path
xn_rbl RBL RSEL DL VSS sg13_lv_nmos w=20u l=0.5u ng=4
xp_rbl RBL RSEL_N DL VDDP sg13_lv_pmos w=2u l=0.13u

* Charge compensation. The 20u mux NMOS couples its gate edges into BL and DL inside the read
* window, about +150 mV on BL and +100 mV on DL when CSEL rises. A dummy with drain and source
* on the line, gated by the opposite phase, takes that charge back.
xc_bl0 BL0 CSEL_N0 BL0 VSS sg13_lv_nmos w=7u l=0.13u
xc_bl1 BL1 CSEL_N1 BL1 VSS sg13_lv_nmos w=7u l=0.13u
xc_bl2 BL2 CSEL_N2 BL2 VSS sg13_lv_nmos w=7u l=0.13u
xc_bl3 BL3 CSEL_N3 BL3 VSS sg13_lv_nmos w=7u l=0.13u
xc_rbl RBL RSEL_N RBL VSS sg13_lv_nmos w=7u l=0.13u
xc_dl0 DL CSEL_N0 DL VSS sg13_lv_nmos w=7u l=0.13u
xc_dl1 DL CSEL_N1 DL VSS sg13_lv_nmos w=7u l=0.13u
xc_dl2 DL CSEL_N2 DL VSS sg13_lv_nmos w=7u l=0.13u
xc_dl3 DL CSEL_N3 DL VSS sg13_lv_nmos w=7u l=0.13u
xc_dlr DL RSEL_N DL VSS sg13_lv_nmos w=7u l=0.13u

.ends anicol_colmux
