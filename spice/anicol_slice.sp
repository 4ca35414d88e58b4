* Anicol bit slice: four columns of 16 cells with the replica column and the slice's periphery

.subckt anicol_slice WL0_0 WL0_1 WL0_2 WL0_3 WL1_0 WL1_1 WL1_2 WL1_3 WL2_0 WL2_1 WL2_2 WL2_3 WL3_0 WL3_1 WL3_2 WL3_3
+ WL4_0 WL4_1 WL4_2 WL4_3 WL5_0 WL5_1 WL5_2 WL5_3 WL6_0 WL6_1 WL6_2 WL6_3 WL7_0 WL7_1 WL7_2 WL7_3
+ WL8_0 WL8_1 WL8_2 WL8_3 WL9_0 WL9_1 WL9_2 WL9_3 WL10_0 WL10_1 WL10_2 WL10_3 WL11_0 WL11_1 WL11_2 WL11_3
+ WL12_0 WL12_1 WL12_2 WL12_3 WL13_0 WL13_1 WL13_2 WL13_3 WL14_0 WL14_1 WL14_2 WL14_3 WL15_0 WL15_1 WL15_2 WL15_3
+ RWL1_0 RWL1_1 RWL1_2 RWL1_3 RWL0 CSEL0 CSEL1 CSEL2 CSEL3 CSEL_N0 CSEL_N1 CSEL_N2 CSEL_N3
+ RSEL RSEL_N RESTORE EQ_N REN REN_N WDEN D SAE Q VREFN CALLEG VCL VDD VDDP VSS

xarray BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3
+ WL0_0 WL0_1 WL0_2 WL0_3 WL1_0 WL1_1 WL1_2 WL1_3 WL2_0 WL2_1 WL2_2 WL2_3 WL3_0 WL3_1 WL3_2 WL3_3
+ WL4_0 WL4_1 WL4_2 WL4_3 WL5_0 WL5_1 WL5_2 WL5_3 WL6_0 WL6_1 WL6_2 WL6_3 WL7_0 WL7_1 WL7_2 WL7_3
+ WL8_0 WL8_1 WL8_2 WL8_3 WL9_0 WL9_1 WL9_2 WL9_3 WL10_0 WL10_1 WL10_2 WL10_3 WL11_0 WL11_1 WL11_2 WL11_3
+ WL12_0 WL12_1 WL12_2 WL12_3 WL13_0 WL13_1 WL13_2 WL13_3 WL14_0 WL14_1 WL14_2 WL14_3 WL15_0 WL15_1 WL15_2 WL15_3
+ RBL RBLB RWL1_0 RWL1_1 RWL1_2 RWL1_3 RWL0 VDD VSS anicol_array
xperiphery BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 RBL RBLB
+ CSEL0 CSEL1 CSEL2 CSEL3 CSEL_N0 CSEL_N1 CSEL_N2 CSEL_N3 RSEL RSEL_N RESTORE EQ_N REN REN_N WDEN
+ D SAE Q VREFN CALLEG VCL VDDP VSS anicol_periphery

.ends anicol_slice
