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

* current-mode read
xconveyor DL RL OUT OUTR REN_N VDDP VSS anicol_conveyor
xleg VREFN RL DL REN CALLEG VDDP VSS anicol_dac_out
xlatch OUT OUTR SAE Q VDDP VSS anicol_latch

* wire estimates: data lines across four columns to the periphery, about 40 um each
cw_dl DL VSS 8f
cw_dlb DLB VSS 8f
cw_rl RL VSS 8f

.ends anicol_periphery
