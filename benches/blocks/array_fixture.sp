* Anicol array bench fixture: slice 0 among the macro's drivers, clamp rail and lighter slices

* A column of a neighbouring slice: its cell on row 0 and one unselected cell, with the other 14
* cells' junctions and the bitline wire lumped (estimate).
.subckt array_light_column BL BLB WL0 VDD VSS
xon BL BLB WL0 VDD VSS anicol_cell
xoff BL BLB VSS VDD VSS anicol_cell
cbl BL VSS 12f
cblb BLB VSS 12f
.ends array_light_column

* A neighbouring slice: its own periphery on four light columns and an idle replica line. It
* loads the shared control lines and the clamp rail as in the macro.
.subckt array_light_slice WL0_0 WL0_1 WL0_2 WL0_3 CSEL0 CSEL1 CSEL2 CSEL3
+ CSEL_N0 CSEL_N1 CSEL_N2 CSEL_N3 RESTORE EQ_N REN REN_N WDEN D SAE Q VREFN VCL VDD VDDP VSS
xcol0 BL0 BLB0 WL0_0 VDD VSS array_light_column
xcol1 BL1 BLB1 WL0_1 VDD VSS array_light_column
xcol2 BL2 BLB2 WL0_2 VDD VSS array_light_column
xcol3 BL3 BLB3 WL0_3 VDD VSS array_light_column
crbl RBL VSS 12f
crblb RBLB VSS 12f
xperiphery BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 RBL RBLB
+ CSEL0 CSEL1 CSEL2 CSEL3 CSEL_N0 CSEL_N1 CSEL_N2 CSEL_N3 VSS VDDP RESTORE EQ_N REN REN_N WDEN
+ D SAE Q VREFN VSS VCL VDDP VSS anicol_periphery
.ends array_light_slice

* One control line: a gate-sized stage, then the control's own output driver.
.subckt array_line IN OUT VDDP VSS wn=0.8u wp=1.6u
xpre IN mid VDDP VSS anicol_inv
xdrv mid OUT VDDP VSS anicol_inv wn={wn} wp={wp}
.ends array_line

* The macro around slice 0 for the array benches. Inputs are logic levels of the lines they name.
* Row 0 is the addressed row, WLON with SELn opens its local wordline in column n, and the code is
* held at 8.
.subckt array_macro SEL0 SEL1 SEL2 SEL3 WLON RESTORE_ON EQ_ON WRITE READ SENSE RAIL_ON
+ D0 D1 D2 D3 Q0 Q1 Q2 Q3 VCL VDD VSS

* header and shared rail
xpwr VSS PD_N VDDP VDD VSS anicol_pwr
xdac VSS VSS VSS VDDP REN REN_N VREFN VDDP VSS anicol_dac_core
xvcl VCL VREFN VCL_EN PD_N VDDP VSS anicol_vcl_gen

* column selects, CSEL_N through the control's extra 0.5/1 stage
xsel0 SEL0 csel0_x VDDP VSS anicol_inv
xsel1 SEL1 csel1_x VDDP VSS anicol_inv
xsel2 SEL2 csel2_x VDDP VSS anicol_inv
xsel3 SEL3 csel3_x VDDP VSS anicol_inv
xcsel0 csel0_x CSEL0 VDDP VSS anicol_inv wn=1.5u wp=3u
xcsel1 csel1_x CSEL1 VDDP VSS anicol_inv wn=1.5u wp=3u
xcsel2 csel2_x CSEL2 VDDP VSS anicol_inv wn=1.5u wp=3u
xcsel3 csel3_x CSEL3 VDDP VSS anicol_inv wn=1.5u wp=3u
xcsel0_a csel0_x csel0_a VDDP VSS anicol_inv wn=0.5u wp=1u
xcsel1_a csel1_x csel1_a VDDP VSS anicol_inv wn=0.5u wp=1u
xcsel2_a csel2_x csel2_a VDDP VSS anicol_inv wn=0.5u wp=1u
xcsel3_a csel3_x csel3_a VDDP VSS anicol_inv wn=0.5u wp=1u
xcsel0_n csel0_a CSEL_N0 VDDP VSS anicol_inv wn=1.5u wp=3u
xcsel1_n csel1_a CSEL_N1 VDDP VSS anicol_inv wn=1.5u wp=3u
xcsel2_n csel2_a CSEL_N2 VDDP VSS anicol_inv wn=1.5u wp=3u
xcsel3_n csel3_a CSEL_N3 VDDP VSS anicol_inv wn=1.5u wp=3u

* the other control lines, each with its driver's size in the control
xwlon WLON wlon_on VDDP VSS array_line wn=1u wp=2u
xwl_en_n0 wlon_on csel0_a VDDP WL_EN_N0 VDDP VSS anicol_nand3 wn=3u wp=1.5u
xwl_en_n1 wlon_on csel1_a VDDP WL_EN_N1 VDDP VSS anicol_nand3 wn=3u wp=1.5u
xwl_en_n2 wlon_on csel2_a VDDP WL_EN_N2 VDDP VSS anicol_nand3 wn=3u wp=1.5u
xwl_en_n3 wlon_on csel3_a VDDP WL_EN_N3 VDDP VSS anicol_nand3 wn=3u wp=1.5u
xrestore RESTORE_ON RESTORE VDDP VSS array_line
xeq EQ_ON eq_on_n VDDP VSS anicol_inv
xeq_n eq_on_n EQ_N VDDP VSS array_line
xwden WRITE WDEN VDDP VSS array_line
xren READ REN VDDP VSS array_line
xren_a READ ren_on_n VDDP VSS anicol_inv
xren_n ren_on_n REN_N VDDP VSS array_line wn=3u wp=6u
xsae SENSE SAE VDDP VSS array_line
xvcl_en RAIL_ON VCL_EN VDDP VSS array_line wn=1.2u wp=1.6u

* row decoder at row 0 with its local drivers, the clamps released
xrowdec VDDP VSS VSS VSS VDDP VSS VSS VSS WL_EN_N0 WL_EN_N1 WL_EN_N2 WL_EN_N3 VSS
+ WL0_0 WL0_1 WL0_2 WL0_3 WL1_0 WL1_1 WL1_2 WL1_3 WL2_0 WL2_1 WL2_2 WL2_3 WL3_0 WL3_1 WL3_2 WL3_3
+ WL4_0 WL4_1 WL4_2 WL4_3 WL5_0 WL5_1 WL5_2 WL5_3 WL6_0 WL6_1 WL6_2 WL6_3 WL7_0 WL7_1 WL7_2 WL7_3
+ WL8_0 WL8_1 WL8_2 WL8_3 WL9_0 WL9_1 WL9_2 WL9_3 WL10_0 WL10_1 WL10_2 WL10_3 WL11_0 WL11_1 WL11_2 WL11_3
+ WL12_0 WL12_1 WL12_2 WL12_3 WL13_0 WL13_1 WL13_2 WL13_3 WL14_0 WL14_1 WL14_2 WL14_3 WL15_0 WL15_1 WL15_2 WL15_3
+ VDDP VDD VSS anicol_rowdec

* slice 0 in full, the other three lighter
xslice0 WL0_0 WL0_1 WL0_2 WL0_3 WL1_0 WL1_1 WL1_2 WL1_3 WL2_0 WL2_1 WL2_2 WL2_3 WL3_0 WL3_1 WL3_2 WL3_3
+ WL4_0 WL4_1 WL4_2 WL4_3 WL5_0 WL5_1 WL5_2 WL5_3 WL6_0 WL6_1 WL6_2 WL6_3 WL7_0 WL7_1 WL7_2 WL7_3
+ WL8_0 WL8_1 WL8_2 WL8_3 WL9_0 WL9_1 WL9_2 WL9_3 WL10_0 WL10_1 WL10_2 WL10_3 WL11_0 WL11_1 WL11_2 WL11_3
+ WL12_0 WL12_1 WL12_2 WL12_3 WL13_0 WL13_1 WL13_2 WL13_3 WL14_0 WL14_1 WL14_2 WL14_3 WL15_0 WL15_1 WL15_2 WL15_3
+ VSS VSS VSS VSS VSS CSEL0 CSEL1 CSEL2 CSEL3 CSEL_N0 CSEL_N1 CSEL_N2 CSEL_N3
+ VSS VDDP RESTORE EQ_N REN REN_N WDEN D0 SAE Q0 VREFN VSS VCL VDD VDDP VSS anicol_slice
xslice1 WL0_0 WL0_1 WL0_2 WL0_3 CSEL0 CSEL1 CSEL2 CSEL3 CSEL_N0 CSEL_N1 CSEL_N2 CSEL_N3
+ RESTORE EQ_N REN REN_N WDEN D1 SAE Q1 VREFN VCL VDD VDDP VSS array_light_slice
xslice2 WL0_0 WL0_1 WL0_2 WL0_3 CSEL0 CSEL1 CSEL2 CSEL3 CSEL_N0 CSEL_N1 CSEL_N2 CSEL_N3
+ RESTORE EQ_N REN REN_N WDEN D2 SAE Q2 VREFN VCL VDD VDDP VSS array_light_slice
xslice3 WL0_0 WL0_1 WL0_2 WL0_3 CSEL0 CSEL1 CSEL2 CSEL3 CSEL_N0 CSEL_N1 CSEL_N2 CSEL_N3
+ RESTORE EQ_N REN REN_N WDEN D3 SAE Q3 VREFN VCL VDD VDDP VSS array_light_slice

* rows 1 to 15 of the lighter slices, the access gates of three cells on each local wordline
* (estimate)
cl_wl1_0 WL1_0 VSS 2f
cl_wl1_1 WL1_1 VSS 2f
cl_wl1_2 WL1_2 VSS 2f
cl_wl1_3 WL1_3 VSS 2f
cl_wl2_0 WL2_0 VSS 2f
cl_wl2_1 WL2_1 VSS 2f
cl_wl2_2 WL2_2 VSS 2f
cl_wl2_3 WL2_3 VSS 2f
cl_wl3_0 WL3_0 VSS 2f
cl_wl3_1 WL3_1 VSS 2f
cl_wl3_2 WL3_2 VSS 2f
cl_wl3_3 WL3_3 VSS 2f
cl_wl4_0 WL4_0 VSS 2f
cl_wl4_1 WL4_1 VSS 2f
cl_wl4_2 WL4_2 VSS 2f
cl_wl4_3 WL4_3 VSS 2f
cl_wl5_0 WL5_0 VSS 2f
cl_wl5_1 WL5_1 VSS 2f
cl_wl5_2 WL5_2 VSS 2f
cl_wl5_3 WL5_3 VSS 2f
cl_wl6_0 WL6_0 VSS 2f
cl_wl6_1 WL6_1 VSS 2f
cl_wl6_2 WL6_2 VSS 2f
cl_wl6_3 WL6_3 VSS 2f
cl_wl7_0 WL7_0 VSS 2f
cl_wl7_1 WL7_1 VSS 2f
cl_wl7_2 WL7_2 VSS 2f
cl_wl7_3 WL7_3 VSS 2f
cl_wl8_0 WL8_0 VSS 2f
cl_wl8_1 WL8_1 VSS 2f
cl_wl8_2 WL8_2 VSS 2f
cl_wl8_3 WL8_3 VSS 2f
cl_wl9_0 WL9_0 VSS 2f
cl_wl9_1 WL9_1 VSS 2f
cl_wl9_2 WL9_2 VSS 2f
cl_wl9_3 WL9_3 VSS 2f
cl_wl10_0 WL10_0 VSS 2f
cl_wl10_1 WL10_1 VSS 2f
cl_wl10_2 WL10_2 VSS 2f
cl_wl10_3 WL10_3 VSS 2f
cl_wl11_0 WL11_0 VSS 2f
cl_wl11_1 WL11_1 VSS 2f
cl_wl11_2 WL11_2 VSS 2f
cl_wl11_3 WL11_3 VSS 2f
cl_wl12_0 WL12_0 VSS 2f
cl_wl12_1 WL12_1 VSS 2f
cl_wl12_2 WL12_2 VSS 2f
cl_wl12_3 WL12_3 VSS 2f
cl_wl13_0 WL13_0 VSS 2f
cl_wl13_1 WL13_1 VSS 2f
cl_wl13_2 WL13_2 VSS 2f
cl_wl13_3 WL13_3 VSS 2f
cl_wl14_0 WL14_0 VSS 2f
cl_wl14_1 WL14_1 VSS 2f
cl_wl14_2 WL14_2 VSS 2f
cl_wl14_3 WL14_3 VSS 2f
cl_wl15_0 WL15_0 VSS 2f
cl_wl15_1 WL15_1 VSS 2f
cl_wl15_2 WL15_2 VSS 2f
cl_wl15_3 WL15_3 VSS 2f

* wire estimates of the lines across the four slices, as in the macro
cw_ren REN VSS 16f
cw_ren_n REN_N VSS 16f
cw_sae SAE VSS 16f
cw_wden WDEN VSS 16f
cw_eq_n EQ_N VSS 16f
cw_restore RESTORE VSS 16f
cw_csel0 CSEL0 VSS 16f
cw_csel1 CSEL1 VSS 16f
cw_csel2 CSEL2 VSS 16f
cw_csel3 CSEL3 VSS 16f
cw_csel_n0 CSEL_N0 VSS 16f
cw_csel_n1 CSEL_N1 VSS 16f
cw_csel_n2 CSEL_N2 VSS 16f
cw_csel_n3 CSEL_N3 VSS 16f
cw_vrefn VREFN VSS 16f
cw_vcl VCL VSS 16f

.ends array_macro
