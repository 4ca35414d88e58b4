* Anicol bitline and data line restore to VCL, with equalizers

.subckt anicol_restore BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 RBL RBLB DL DLB RL VCL
+ CSEL0 CSEL1 CSEL2 CSEL3 CSEL_N0 CSEL_N1 CSEL_N2 CSEL_N3 RSEL RSEL_N RESTORE EQ_N VDDP VSS

* Restore switches are transmission gates. With its gate at VDDP an NMOS has only VDDP - V_CL,
* about 0.4 V, of drive at the clamp level, so alone it can lift a line to VCL but hardly pull one
* down to it; the PMOS halves take lines down after a read or a write.

* column restore, on while the column is not selected
xr_bl0 BL0 CSEL_N0 VCL VSS sg13_lv_nmos w=1u l=0.5u
xr_blb0 BLB0 CSEL_N0 VCL VSS sg13_lv_nmos w=1u l=0.5u
xr_bl1 BL1 CSEL_N1 VCL VSS sg13_lv_nmos w=1u l=0.5u
xr_blb1 BLB1 CSEL_N1 VCL VSS sg13_lv_nmos w=1u l=0.5u
xr_bl2 BL2 CSEL_N2 VCL VSS sg13_lv_nmos w=1u l=0.5u
xr_blb2 BLB2 CSEL_N2 VCL VSS sg13_lv_nmos w=1u l=0.5u
xr_bl3 BL3 CSEL_N3 VCL VSS sg13_lv_nmos w=1u l=0.5u
xr_blb3 BLB3 CSEL_N3 VCL VSS sg13_lv_nmos w=1u l=0.5u
* The PMOS halves are 0.3 um long. As CSEL rises their channel charge goes back into BL and VCL,
* which offsets the pull of the column dummies at the start of a read.
xp_bl0 BL0 CSEL0 VCL VDDP sg13_lv_pmos w=1u l=0.3u
xp_blb0 BLB0 CSEL0 VCL VDDP sg13_lv_pmos w=1u l=0.3u
xp_bl1 BL1 CSEL1 VCL VDDP sg13_lv_pmos w=1u l=0.3u
xp_blb1 BLB1 CSEL1 VCL VDDP sg13_lv_pmos w=1u l=0.3u
xp_bl2 BL2 CSEL2 VCL VDDP sg13_lv_pmos w=1u l=0.3u
xp_blb2 BLB2 CSEL2 VCL VDDP sg13_lv_pmos w=1u l=0.3u
xp_bl3 BL3 CSEL3 VCL VDDP sg13_lv_pmos w=1u l=0.3u
xp_blb3 BLB3 CSEL3 VCL VDDP sg13_lv_pmos w=1u l=0.3u

* replica column restore
xr_rbl RBL RSEL_N VCL VSS sg13_lv_nmos w=1u l=0.5u
xr_rblb RBLB RSEL_N VCL VSS sg13_lv_nmos w=1u l=0.5u
xp_rbl RBL RSEL VCL VDDP sg13_lv_pmos w=1u l=0.13u
xp_rblb RBLB RSEL VCL VDDP sg13_lv_pmos w=1u l=0.13u

* data and reference line restore, DL and DLB wider for the eight mux junctions on them
xr_dl DL RESTORE VCL VSS sg13_lv_nmos w=2u l=0.5u
xr_dlb DLB RESTORE VCL VSS sg13_lv_nmos w=2u l=0.5u
xr_rl RL RESTORE VCL VSS sg13_lv_nmos w=1u l=0.5u
xinv_restore RESTORE restore_n VDDP VSS anicol_inv
xp_dl DL restore_n VCL VDDP sg13_lv_pmos w=2u l=0.13u
xp_dlb DLB restore_n VCL VDDP sg13_lv_pmos w=2u l=0.13u
xp_rl RL restore_n VCL VDDP sg13_lv_pmos w=1u l=0.13u

* equalizers after a write
xeq0 BL0 EQ_N BLB0 VDDP sg13_lv_pmos w=1u l=0.13u
xeq1 BL1 EQ_N BLB1 VDDP sg13_lv_pmos w=1u l=0.13u
xeq2 BL2 EQ_N BLB2 VDDP sg13_lv_pmos w=1u l=0.13u
xeq3 BL3 EQ_N BLB3 VDDP sg13_lv_pmos w=1u l=0.13u
xeq_dl DL EQ_N DLB VDDP sg13_lv_pmos w=8u l=0.13u ng=2

* The lines end a write at VSS and VDD, where a PMOS alone stops equalizing near 0.6 V, so the
* equalizers are transmission gates.
xinv_eq EQ_N eq VDDP VSS anicol_inv
xeqn0 BL0 eq BLB0 VSS sg13_lv_nmos w=1u l=0.13u
xeqn1 BL1 eq BLB1 VSS sg13_lv_nmos w=1u l=0.13u
xeqn2 BL2 eq BLB2 VSS sg13_lv_nmos w=1u l=0.13u
xeqn3 BL3 eq BLB3 VSS sg13_lv_nmos w=1u l=0.13u
xeqn_dl DL eq DLB VSS sg13_lv_nmos w=4u l=0.13u

.ends anicol_restore
