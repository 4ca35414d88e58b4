* Anicol bit-slice periphery: column mux, restore, write driver, conveyor pair, reference legs, latch

.subckt anicol_periphery BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 RBL RBLB
+ CSEL0 CSEL1 CSEL2 CSEL3 CSEL_N0 CSEL_N1 CSEL_N2 CSEL_N3 RSEL RSEL_N RESTORE EQ_N REN REN_N WDEN
+ D SAE Q VREFN CALLEG VCL VDDP VSS

* column access
xmux BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 RBL DL DLB CSEL0 CSEL1 CSEL2 CSEL3
+ CSEL_N0 CSEL_N1 CSEL_N2 CSEL_N3 RSEL RSEL_N VDDP VSS anicol_colmux
xrestore BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 RBL RBLB DL DLB RL VCL
+ CSEL0 CSEL1 CSEL2 CSEL3 CSEL_N0 CSEL_N1 CSEL_N2 CSEL_N3 RSEL RSEL_N RESTORE EQ_N VDDP VSS anicol_restore
xwdrv DL DLB D WDEN VDDP VSS anicol_wdrv

* write recovery of DL and DLB, from the fall of WDEN to RESTORE after a write and in the
* equalize window: followers lift the equalized pair back to the clamp level
xwden_n WDEN wden_n VDDP VSS anicol_inv
xwrote_p wrote wden_n VDDP VDDP sg13_lv_pmos w=0.3u l=0.13u
xwrote_n wrote RESTORE VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xrec wrote wden_n rec_n VDDP VSS anicol_nand2
xrec_eq rec_n EQ_N recover_x VDDP VSS anicol_nand2
xrecover_n recover_x recover_n VDDP VSS anicol_inv wn=0.6u wp=1.2u
xrecover recover_n recover VDDP VSS anicol_inv
xeqw_p DL recover_n DLB VDDP sg13_lv_pmos w=8u l=0.13u ng=2
xeqw_n DL recover DLB VSS sg13_lv_nmos w=4u l=0.13u
xhd_dlb fd_dlb recover_n VDDP VDDP sg13_lv_pmos w=8u l=0.13u ng=2
xf_dlb fd_dlb VDDP DLB VSS sg13_lv_nmos w=16u l=0.5u ng=2
xhd_dl fd_dl recover_n VDDP VDDP sg13_lv_pmos w=8u l=0.13u ng=2
xf_dl fd_dl VDDP DL VSS sg13_lv_nmos w=16u l=0.5u ng=2

* current-mode read
xconveyor DL RL OUT OUTR REN_N VDDP VSS anicol_conveyor
xleg VREFN RL DL REN CALLEG VDDP VSS anicol_dac_out
xlatch OUT OUTR SAE Q VDDP VSS anicol_latch

* wire estimates: data lines across four columns to the periphery, about 40 um each
cw_dl DL VSS 8f
cw_dlb DLB VSS 8f
cw_rl RL VSS 8f

.ends anicol_periphery
