* Anicol bit slice: four columns of 16 cells with the replica column, the slice's periphery and idle-column hold

.subckt anicol_slice WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ RWL1_0 RWL1_1 RWL1_2 RWL1_3 RWL0 CSEL0 CSEL1 CSEL2 CSEL3 CSEL_N0 CSEL_N1 CSEL_N2 CSEL_N3
+ RSEL RSEL_N RESTORE EQ_N REN REN_N WDEN D SAE Q VREFN CALLEG VCL VDD VDDP VSS

xarray BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11
+ WL12 WL13 WL14 WL15 RBL RBLB RWL1_0 RWL1_1 RWL1_2 RWL1_3 RWL0 VDD VSS anicol_array
xperiphery BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 RBL RBLB
+ CSEL0 CSEL1 CSEL2 CSEL3 CSEL_N0 CSEL_N1 CSEL_N2 CSEL_N3 RSEL RSEL_N RESTORE EQ_N REN REN_N WDEN
+ D SAE Q VREFN CALLEG VCL VDDP VSS anicol_periphery
xhold BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11
+ WL12 WL13 WL14 WL15 CSEL_N0 CSEL_N1 CSEL_N2 CSEL_N3 RESTORE WDEN VDDP VSS anicol_hold

.ends anicol_slice
