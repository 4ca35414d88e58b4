* Anicol sense margin: slice 0 with mismatch, calibrated by its own search and read, then each cell's read current
.include ../spice/anicol_levels.sp
.include generated/margin_stim.sp
.include generated/margin_ic.sp
.include generated/margin_probes.sp

* cut = 0 is the slice as in the macro, for the transient. cut = 1 keeps the array alone, with its
* wordlines and bitlines on the sources below, for the current points after it.
* Row 0, the row that the transient reads, is placed ahead of the .if so that it draws its mismatch
* first in either netlist. ngspice draws agauss for the devices of both branches of a .if, the
* branch not taken included, and the reset after alterparam seeds again from the deck's seed, so a
* cell inside the branches would see another sample in the current points than in the transient.
* The transient has no use for rows 1 to 15 beyond their load on the bitlines, so it carries them
* as junction and wire capacitance, and only the current points have their cells.
.param cut=0 vbl=0

* row 0 of the slice's array, as anicol_array names its cells
.subckt margin_row0 BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 WL0_0 WL0_1 WL0_2 WL0_3 VDD VSS
xcell_0_0 BL0 BLB0 WL0_0 VDD VSS anicol_cell
xcell_0_1 BL1 BLB1 WL0_1 VDD VSS anicol_cell
xcell_0_2 BL2 BLB2 WL0_2 VDD VSS anicol_cell
xcell_0_3 BL3 BLB3 WL0_3 VDD VSS anicol_cell
.ends margin_row0

* the replica column of anicol_array, and the other rows as the load they put on the bitlines:
* 6 fF of wire, as in anicol_array, and about 0.14 fF of junction for each of the 15 idle cells
.subckt margin_replica BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 RBL RBLB RWL1_0 RWL1_1 RWL1_2 RWL1_3 RWL0 VDD VSS
xrep_one0 RBL RBLB RWL1_0 VDD VSS anicol_cell_one
xrep_one1 RBL RBLB RWL1_1 VDD VSS anicol_cell_one
xrep_one2 RBL RBLB RWL1_2 VDD VSS anicol_cell_one
xrep_one3 RBL RBLB RWL1_3 VDD VSS anicol_cell_one
xrep_zero RBL RBLB RWL0 VDD VSS anicol_cell_zero
xrep_idle0 RBL RBLB VSS VDD VSS anicol_cell_zero
xrep_idle1 RBL RBLB VSS VDD VSS anicol_cell_zero
xrep_idle2 RBL RBLB VSS VDD VSS anicol_cell_zero
xrep_idle3 RBL RBLB VSS VDD VSS anicol_cell_zero
xrep_idle4 RBL RBLB VSS VDD VSS anicol_cell_zero
xrep_idle5 RBL RBLB VSS VDD VSS anicol_cell_zero
xrep_idle6 RBL RBLB VSS VDD VSS anicol_cell_zero
xrep_idle7 RBL RBLB VSS VDD VSS anicol_cell_zero
xrep_idle8 RBL RBLB VSS VDD VSS anicol_cell_zero
xrep_idle9 RBL RBLB VSS VDD VSS anicol_cell_zero
xrep_idle10 RBL RBLB VSS VDD VSS anicol_cell_zero
cw_bl0 BL0 VSS 8f
cw_blb0 BLB0 VSS 8f
cw_bl1 BL1 VSS 8f
cw_blb1 BLB1 VSS 8f
cw_bl2 BL2 VSS 8f
cw_blb2 BLB2 VSS 8f
cw_bl3 BL3 VSS 8f
cw_blb3 BLB3 VSS 8f
cw_rbl RBL VSS 6f
cw_rblb RBLB VSS 6f
.ends margin_replica

* rows 1 to 15 of the slice's array for the current points, holding the checkerboard that the
* bench writes in by initial conditions. They are replica cells, whose held node is tied, since an
* operating point has no .ic and a .nodeset on a node that the transient's netlist lacks stops
* ngspice. A read draws the same current through the access device and the pull-down as in a cell
* that holds the value.
.subckt margin_rows BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 WL1_0 WL1_1 WL1_2 WL1_3 WL2_0 WL2_1 WL2_2 WL2_3 WL3_0 WL3_1 WL3_2 WL3_3 WL4_0 WL4_1 WL4_2 WL4_3 WL5_0 WL5_1 WL5_2 WL5_3 WL6_0 WL6_1 WL6_2 WL6_3 WL7_0 WL7_1 WL7_2 WL7_3 WL8_0 WL8_1 WL8_2 WL8_3 WL9_0 WL9_1 WL9_2 WL9_3 WL10_0 WL10_1 WL10_2 WL10_3 WL11_0 WL11_1 WL11_2 WL11_3 WL12_0 WL12_1 WL12_2 WL12_3 WL13_0 WL13_1 WL13_2 WL13_3 WL14_0 WL14_1 WL14_2 WL14_3 WL15_0 WL15_1 WL15_2 WL15_3 VDD VSS
xcell_1_0 BL0 BLB0 WL1_0 VDD VSS anicol_cell_one
xcell_1_1 BL1 BLB1 WL1_1 VDD VSS anicol_cell_zero
xcell_1_2 BL2 BLB2 WL1_2 VDD VSS anicol_cell_one
xcell_1_3 BL3 BLB3 WL1_3 VDD VSS anicol_cell_zero
xcell_2_0 BL0 BLB0 WL2_0 VDD VSS anicol_cell_zero
xcell_2_1 BL1 BLB1 WL2_1 VDD VSS anicol_cell_one
xcell_2_2 BL2 BLB2 WL2_2 VDD VSS anicol_cell_zero
xcell_2_3 BL3 BLB3 WL2_3 VDD VSS anicol_cell_one
xcell_3_0 BL0 BLB0 WL3_0 VDD VSS anicol_cell_one
xcell_3_1 BL1 BLB1 WL3_1 VDD VSS anicol_cell_zero
xcell_3_2 BL2 BLB2 WL3_2 VDD VSS anicol_cell_one
xcell_3_3 BL3 BLB3 WL3_3 VDD VSS anicol_cell_zero
xcell_4_0 BL0 BLB0 WL4_0 VDD VSS anicol_cell_zero
xcell_4_1 BL1 BLB1 WL4_1 VDD VSS anicol_cell_one
xcell_4_2 BL2 BLB2 WL4_2 VDD VSS anicol_cell_zero
xcell_4_3 BL3 BLB3 WL4_3 VDD VSS anicol_cell_one
xcell_5_0 BL0 BLB0 WL5_0 VDD VSS anicol_cell_one
xcell_5_1 BL1 BLB1 WL5_1 VDD VSS anicol_cell_zero
xcell_5_2 BL2 BLB2 WL5_2 VDD VSS anicol_cell_one
xcell_5_3 BL3 BLB3 WL5_3 VDD VSS anicol_cell_zero
xcell_6_0 BL0 BLB0 WL6_0 VDD VSS anicol_cell_zero
xcell_6_1 BL1 BLB1 WL6_1 VDD VSS anicol_cell_one
xcell_6_2 BL2 BLB2 WL6_2 VDD VSS anicol_cell_zero
xcell_6_3 BL3 BLB3 WL6_3 VDD VSS anicol_cell_one
xcell_7_0 BL0 BLB0 WL7_0 VDD VSS anicol_cell_one
xcell_7_1 BL1 BLB1 WL7_1 VDD VSS anicol_cell_zero
xcell_7_2 BL2 BLB2 WL7_2 VDD VSS anicol_cell_one
xcell_7_3 BL3 BLB3 WL7_3 VDD VSS anicol_cell_zero
xcell_8_0 BL0 BLB0 WL8_0 VDD VSS anicol_cell_zero
xcell_8_1 BL1 BLB1 WL8_1 VDD VSS anicol_cell_one
xcell_8_2 BL2 BLB2 WL8_2 VDD VSS anicol_cell_zero
xcell_8_3 BL3 BLB3 WL8_3 VDD VSS anicol_cell_one
xcell_9_0 BL0 BLB0 WL9_0 VDD VSS anicol_cell_one
xcell_9_1 BL1 BLB1 WL9_1 VDD VSS anicol_cell_zero
xcell_9_2 BL2 BLB2 WL9_2 VDD VSS anicol_cell_one
xcell_9_3 BL3 BLB3 WL9_3 VDD VSS anicol_cell_zero
xcell_10_0 BL0 BLB0 WL10_0 VDD VSS anicol_cell_zero
xcell_10_1 BL1 BLB1 WL10_1 VDD VSS anicol_cell_one
xcell_10_2 BL2 BLB2 WL10_2 VDD VSS anicol_cell_zero
xcell_10_3 BL3 BLB3 WL10_3 VDD VSS anicol_cell_one
xcell_11_0 BL0 BLB0 WL11_0 VDD VSS anicol_cell_one
xcell_11_1 BL1 BLB1 WL11_1 VDD VSS anicol_cell_zero
xcell_11_2 BL2 BLB2 WL11_2 VDD VSS anicol_cell_one
xcell_11_3 BL3 BLB3 WL11_3 VDD VSS anicol_cell_zero
xcell_12_0 BL0 BLB0 WL12_0 VDD VSS anicol_cell_zero
xcell_12_1 BL1 BLB1 WL12_1 VDD VSS anicol_cell_one
xcell_12_2 BL2 BLB2 WL12_2 VDD VSS anicol_cell_zero
xcell_12_3 BL3 BLB3 WL12_3 VDD VSS anicol_cell_one
xcell_13_0 BL0 BLB0 WL13_0 VDD VSS anicol_cell_one
xcell_13_1 BL1 BLB1 WL13_1 VDD VSS anicol_cell_zero
xcell_13_2 BL2 BLB2 WL13_2 VDD VSS anicol_cell_one
xcell_13_3 BL3 BLB3 WL13_3 VDD VSS anicol_cell_zero
xcell_14_0 BL0 BLB0 WL14_0 VDD VSS anicol_cell_zero
xcell_14_1 BL1 BLB1 WL14_1 VDD VSS anicol_cell_one
xcell_14_2 BL2 BLB2 WL14_2 VDD VSS anicol_cell_zero
xcell_14_3 BL3 BLB3 WL14_3 VDD VSS anicol_cell_one
xcell_15_0 BL0 BLB0 WL15_0 VDD VSS anicol_cell_one
xcell_15_1 BL1 BLB1 WL15_1 VDD VSS anicol_cell_zero
xcell_15_2 BL2 BLB2 WL15_2 VDD VSS anicol_cell_one
xcell_15_3 BL3 BLB3 WL15_3 VDD VSS anicol_cell_zero
cw_bl0 BL0 VSS 6f
cw_blb0 BLB0 VSS 6f
cw_bl1 BL1 VSS 6f
cw_blb1 BLB1 VSS 6f
cw_bl2 BL2 VSS 6f
cw_blb2 BLB2 VSS 6f
cw_bl3 BL3 VSS 6f
cw_blb3 BLB3 VSS 6f
.ends margin_rows

.subckt anicol_margin CLK RST_N CS WE A0 A1 A2 A3 A4 A5 D0 D1 D2 D3 Q0 DONE CODE0 CODE1 CODE2 CODE3
+ AWL0 AWL1 AWL2 AWL3 AWL4 AWL5 AWL6 AWL7 AWL8 AWL9 AWL10 AWL11 AWL12 AWL13 AWL14 AWL15
+ ABL0 ABL1 ABL2 ABL3 VDD VSS
xarray0 BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 WL0_0 WL0_1 WL0_2 WL0_3 VDD VSS margin_row0

.if (cut == 0)

xarray BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 RBL RBLB RWL1_0 RWL1_1 RWL1_2 RWL1_3 RWL0 VDD VSS margin_replica

* the blocks that serve slice 0, wired as in the macro
xperiphery BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 RBL RBLB
+ CSEL0 CSEL1 CSEL2 CSEL3 CSEL_N0 CSEL_N1 CSEL_N2 CSEL_N3 RSEL RSEL_N RESTORE EQ_N REN REN_N WDEN
+ WD0 SAE Q0 VREFN CALLEG VCL VDDP VSS anicol_periphery
xpwr VSS PD_N VDDP VDD VSS anicol_pwr
xsync CLK RST_N VSS DONE_RAW RST_S WL_CLAMP DONE VDD VSS anicol_sync
xfsm CLK RST_S Q0 VSS VSS VSS VSS VSS CODE0 CODE1 CODE2 CODE3 CAL RCELL0 RCELL1
+ DONE_RAW VDDP VSS anicol_fsm
xcontrol CLK CS WE A0 A1 A2 A3 A4 A5 D0 D1 D2 D3 DONE CAL RCELL0 RCELL1 RST_S
+ ROW_LO0 ROW_LO1 ROW_LO2 ROW_LO3 ROW_HI0 ROW_HI1 ROW_HI2 ROW_HI3
+ CSEL0 CSEL1 CSEL2 CSEL3 CSEL_N0 CSEL_N1 CSEL_N2 CSEL_N3 RSEL RSEL_N RWL1_0 RWL1_1 RWL1_2 RWL1_3 RWL0
+ WD0 WD1 WD2 WD3 REN REN_N WL_EN_N0 WL_EN_N1 WL_EN_N2 WL_EN_N3 SAE WDEN EQ_N RESTORE VCL_EN CALLEG
+ VDDP VSS anicol_control
* Row 0, which the reads use, has its global wordline and four local drivers as in the row decoder.
* The other 15 rows stand still, and the transient has none of their cells, so their drivers are the
* gate loads they put on the lines: 5.1 fF a NOR2 input on WL_EN_N, 7.1 fF a NAND2 input on the
* predecodes and 0.85 fF a clamp gate (gate charge at tt).
xnand_wl0 ROW_HI0 ROW_LO0 wl_n0 VDDP VSS anicol_nand2 wn=1.5u wp=2u
xlocal0 wl_n0 WL_EN_N0 WL_EN_N1 WL_EN_N2 WL_EN_N3 WL_CLAMP WL0_0 WL0_1 WL0_2 WL0_3 VDDP VSS anicol_lwl
cl_wl_en_n0 WL_EN_N0 VSS 77f
cl_wl_en_n1 WL_EN_N1 VSS 77f
cl_wl_en_n2 WL_EN_N2 VSS 77f
cl_wl_en_n3 WL_EN_N3 VSS 77f
cl_wl_clamp WL_CLAMP VSS 51f
cl_row_lo0 ROW_LO0 VSS 21f
cl_row_hi0 ROW_HI0 VSS 21f
cl_row_lo1 ROW_LO1 VSS 28f
cl_row_hi1 ROW_HI1 VSS 28f
cl_row_lo2 ROW_LO2 VSS 28f
cl_row_hi2 ROW_HI2 VSS 28f
cl_row_lo3 ROW_LO3 VSS 28f
cl_row_hi3 ROW_HI3 VSS 28f
xdac CODE0 CODE1 CODE2 CODE3 REN REN_N VREFN VDDP VSS anicol_dac_core
xvcl VCL VREFN VCL_EN PD_N VDDP VSS anicol_vcl_gen

* the other three slices on the shared lines, gate areas plus the macro's wire estimates
cl_csel0 CSEL0 VSS 241f
cl_csel1 CSEL1 VSS 241f
cl_csel2 CSEL2 VSS 241f
cl_csel3 CSEL3 VSS 241f
cl_csel_n0 CSEL_N0 VSS 34f
cl_csel_n1 CSEL_N1 VSS 34f
cl_csel_n2 CSEL_N2 VSS 34f
cl_csel_n3 CSEL_N3 VSS 34f
cl_ren_n REN_N VSS 31f
cl_ren REN VSS 26f
cl_sae SAE VSS 16f
cl_restore RESTORE VSS 16f
cl_eq_n EQ_N VSS 16f
cl_vrefn VREFN VSS 136f
cl_vcl VCL VSS 46f
cl_wl0_0 WL0_0 VSS 1f
cl_wl0_1 WL0_1 VSS 1f
cl_wl0_2 WL0_2 VSS 1f
cl_wl0_3 WL0_3 VSS 1f

.else

xarray BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3
+ WL1_0 WL1_1 WL1_2 WL1_3 WL2_0 WL2_1 WL2_2 WL2_3 WL3_0 WL3_1 WL3_2 WL3_3
+ WL4_0 WL4_1 WL4_2 WL4_3 WL5_0 WL5_1 WL5_2 WL5_3 WL6_0 WL6_1 WL6_2 WL6_3 WL7_0 WL7_1 WL7_2 WL7_3
+ WL8_0 WL8_1 WL8_2 WL8_3 WL9_0 WL9_1 WL9_2 WL9_3 WL10_0 WL10_1 WL10_2 WL10_3 WL11_0 WL11_1 WL11_2 WL11_3
+ WL12_0 WL12_1 WL12_2 WL12_3 WL13_0 WL13_1 WL13_2 WL13_3 WL14_0 WL14_1 WL14_2 WL14_3 WL15_0 WL15_1 WL15_2 WL15_3
+ VDD VSS margin_rows

* the array alone: BL on the pins, the four local wordlines of a row on one pin, the replica rows off,
* BLB and the replica column floating
vpin_bl0 BL0 ABL0 0
vpin_bl1 BL1 ABL1 0
vpin_bl2 BL2 ABL2 0
vpin_bl3 BL3 ABL3 0
vpin_wl0_0 WL0_0 AWL0 0
vpin_wl0_1 WL0_1 AWL0 0
vpin_wl0_2 WL0_2 AWL0 0
vpin_wl0_3 WL0_3 AWL0 0
vpin_wl1_0 WL1_0 AWL1 0
vpin_wl1_1 WL1_1 AWL1 0
vpin_wl1_2 WL1_2 AWL1 0
vpin_wl1_3 WL1_3 AWL1 0
vpin_wl2_0 WL2_0 AWL2 0
vpin_wl2_1 WL2_1 AWL2 0
vpin_wl2_2 WL2_2 AWL2 0
vpin_wl2_3 WL2_3 AWL2 0
vpin_wl3_0 WL3_0 AWL3 0
vpin_wl3_1 WL3_1 AWL3 0
vpin_wl3_2 WL3_2 AWL3 0
vpin_wl3_3 WL3_3 AWL3 0
vpin_wl4_0 WL4_0 AWL4 0
vpin_wl4_1 WL4_1 AWL4 0
vpin_wl4_2 WL4_2 AWL4 0
vpin_wl4_3 WL4_3 AWL4 0
vpin_wl5_0 WL5_0 AWL5 0
vpin_wl5_1 WL5_1 AWL5 0
vpin_wl5_2 WL5_2 AWL5 0
vpin_wl5_3 WL5_3 AWL5 0
vpin_wl6_0 WL6_0 AWL6 0
vpin_wl6_1 WL6_1 AWL6 0
vpin_wl6_2 WL6_2 AWL6 0
vpin_wl6_3 WL6_3 AWL6 0
vpin_wl7_0 WL7_0 AWL7 0
vpin_wl7_1 WL7_1 AWL7 0
vpin_wl7_2 WL7_2 AWL7 0
vpin_wl7_3 WL7_3 AWL7 0
vpin_wl8_0 WL8_0 AWL8 0
vpin_wl8_1 WL8_1 AWL8 0
vpin_wl8_2 WL8_2 AWL8 0
vpin_wl8_3 WL8_3 AWL8 0
vpin_wl9_0 WL9_0 AWL9 0
vpin_wl9_1 WL9_1 AWL9 0
vpin_wl9_2 WL9_2 AWL9 0
vpin_wl9_3 WL9_3 AWL9 0
vpin_wl10_0 WL10_0 AWL10 0
vpin_wl10_1 WL10_1 AWL10 0
vpin_wl10_2 WL10_2 AWL10 0
vpin_wl10_3 WL10_3 AWL10 0
vpin_wl11_0 WL11_0 AWL11 0
vpin_wl11_1 WL11_1 AWL11 0
vpin_wl11_2 WL11_2 AWL11 0
vpin_wl11_3 WL11_3 AWL11 0
vpin_wl12_0 WL12_0 AWL12 0
vpin_wl12_1 WL12_1 AWL12 0
vpin_wl12_2 WL12_2 AWL12 0
vpin_wl12_3 WL12_3 AWL12 0
vpin_wl13_0 WL13_0 AWL13 0
vpin_wl13_1 WL13_1 AWL13 0
vpin_wl13_2 WL13_2 AWL13 0
vpin_wl13_3 WL13_3 AWL13 0
vpin_wl14_0 WL14_0 AWL14 0
vpin_wl14_1 WL14_1 AWL14 0
vpin_wl14_2 WL14_2 AWL14 0
vpin_wl14_3 WL14_3 AWL14 0
vpin_wl15_0 WL15_0 AWL15 0
vpin_wl15_1 WL15_1 AWL15 0
vpin_wl15_2 WL15_2 AWL15 0
vpin_wl15_3 WL15_3 AWL15 0
vpin_rwl1_0 RWL1_0 VSS 0
vpin_rwl1_1 RWL1_1 VSS 0
vpin_rwl1_2 RWL1_2 VSS 0
vpin_rwl1_3 RWL1_3 VSS 0
vpin_rwl0 RWL0 VSS 0
rtie_q0 Q0 VSS 1meg
rtie_done DONE VSS 1meg
rtie_code0 CODE0 VSS 1meg
rtie_code1 CODE1 VSS 1meg
rtie_code2 CODE2 VSS 1meg
rtie_code3 CODE3 VSS 1meg

.endif
.ends anicol_margin

vdd VDD 0 {vdd}
vss VSS 0 0
xdut CLK RST_N CS WE A0 A1 A2 A3 A4 A5 D0 D1 D2 D3 Q0 DONE CODE0 CODE1 CODE2 CODE3
+ awl0 awl1 awl2 awl3 awl4 awl5 awl6 awl7 awl8 awl9 awl10 awl11 awl12 awl13 awl14 awl15
+ abl0 abl1 abl2 abl3 VDD VSS anicol_margin

* current point sources: the wordlines, and BL at the clamp level
vforce_wl0 awl0 0 0
vforce_wl1 awl1 0 0
vforce_wl2 awl2 0 0
vforce_wl3 awl3 0 0
vforce_wl4 awl4 0 0
vforce_wl5 awl5 0 0
vforce_wl6 awl6 0 0
vforce_wl7 awl7 0 0
vforce_wl8 awl8 0 0
vforce_wl9 awl9 0 0
vforce_wl10 awl10 0 0
vforce_wl11 awl11 0 0
vforce_wl12 awl12 0 0
vforce_wl13 awl13 0 0
vforce_wl14 awl14 0 0
vforce_wl15 awl15 0 0
vforce_bl0 abl0 0 {vbl}
vforce_bl1 abl1 0 {vbl}
vforce_bl2 abl2 0 {vbl}
vforce_bl3 abl3 0 {vbl}

cq0 Q0 0 20f
cdone DONE 0 20f
ccode0 CODE0 0 20f
ccode1 CODE1 0 20f
ccode2 CODE2 0 20f
ccode3 CODE3 0 20f

.control
set num_threads=1
save $probes
run
rusage totiter
rusage time
set wr_singlescale
set wr_vecnames
wrdata margin.dat $probes
meas tran clamp_level find v(xdut.vcl) at=$level_time
meas tran supply find v(vdd) at=$level_time

* current points, one operating point a row; a stored 1 sinks current from BL, so it reads positive
set level = "$&clamp_level"
set supply = "$&supply"
alterparam cut = 1
alterparam vbl = $level
reset
echo "row bl0 bl1 bl2 bl3" > cell_currents.txt
foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alter vforce_wl$row dc = $supply
  op
  let i0 = -vforce_bl0#branch
  let i1 = -vforce_bl1#branch
  let i2 = -vforce_bl2#branch
  let i3 = -vforce_bl3#branch
  echo "$row $&i0 $&i1 $&i2 $&i3" >> cell_currents.txt
  alter vforce_wl$row dc = 0
end
quit
.endc
.end
