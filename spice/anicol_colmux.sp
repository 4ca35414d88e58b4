* Anicol 4:1 column mux with replica bitline switch

.subckt anicol_colmux BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 RBL DL DLB CSEL0 CSEL1 CSEL2 CSEL3
+ CSEL_N0 CSEL_N1 CSEL_N2 CSEL_N3 RSEL RSEL_N VDDP VSS

* BL halves pass V_CL, so they take the conveyor's long channel. At W/L 20 a column still settles
* in about 0.1 ns at ss 0 C, and DL carries half the junctions of W/L 40.
xn_bl0 BL0 CSEL0 DL VSS sg13_lv_nmos w=10u l=0.5u ng=2
xn_bl1 BL1 CSEL1 DL VSS sg13_lv_nmos w=10u l=0.5u ng=2
xn_bl2 BL2 CSEL2 DL VSS sg13_lv_nmos w=10u l=0.5u ng=2
xn_bl3 BL3 CSEL3 DL VSS sg13_lv_nmos w=10u l=0.5u ng=2

* BLB halves serve writes only, where they pass ground with the full gate drive, so they take the
* short channel at W/L 30 and a tenth of the long device's gate area on CSEL.
xn_blb0 BLB0 CSEL0 DLB VSS sg13_lv_nmos w=4u l=0.13u
xn_blb1 BLB1 CSEL1 DLB VSS sg13_lv_nmos w=4u l=0.13u
xn_blb2 BLB2 CSEL2 DLB VSS sg13_lv_nmos w=4u l=0.13u
xn_blb3 BLB3 CSEL3 DLB VSS sg13_lv_nmos w=4u l=0.13u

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
xn_rbl RBL RSEL DL VSS sg13_lv_nmos w=10u l=0.5u ng=2
xp_rbl RBL RSEL_N DL VDDP sg13_lv_pmos w=2u l=0.13u

* Charge compensation on the bitlines. The mux NMOS couples its gate edge and channel charge into
* BL when CSEL rises. A dummy of half its gate area, source and drain on the line and gated by
* the opposite phase, takes that charge back. DL gets its own dummy in the conveyor block, gated
* by REN_N, because dummies gated by the idle columns' CSEL_N would sit on DL with their channels on.
xc_bl0 BL0 CSEL_N0 BL0 VSS sg13_lv_nmos w=5u l=0.5u
xc_bl1 BL1 CSEL_N1 BL1 VSS sg13_lv_nmos w=5u l=0.5u
xc_bl2 BL2 CSEL_N2 BL2 VSS sg13_lv_nmos w=5u l=0.5u
xc_bl3 BL3 CSEL_N3 BL3 VSS sg13_lv_nmos w=5u l=0.5u
xc_rbl RBL RSEL_N RBL VSS sg13_lv_nmos w=5u l=0.5u

.ends anicol_colmux
