Anicol half-selected cells of slice 0 during two writes with 2 ns wordlines, among the macro's drivers and clamp rail
.lib cornerMOSlv.lib mos_tt
.include ../../spice/anicol_inv.sp
.include ../../spice/anicol_nand2.sp
.include ../../spice/anicol_nand3.sp
.include ../../spice/anicol_nor2.sp
.include ../../spice/anicol_cell.sp
.include ../../spice/anicol_cell_one.sp
.include ../../spice/anicol_cell_zero.sp
.include ../../spice/anicol_colmux.sp
.include ../../spice/anicol_conveyor.sp
.include ../../spice/anicol_dac_out.sp
.include ../../spice/anicol_pwr.sp
.include ../../spice/anicol_latch.sp
.include ../../spice/anicol_wdrv.sp
.include ../../spice/anicol_restore.sp
.include ../../spice/anicol_dac_core.sp
.include ../../spice/anicol_vcl_gen.sp
.include ../../spice/anicol_rowdec.sp
.include ../../spice/anicol_array.sp
.include ../../spice/anicol_periphery.sp
.include ../../spice/anicol_slice.sp

* A column of a neighbouring slice: the cell on WL0 and one unselected cell, with the other 14
* cells' junctions and the bitline wire lumped (estimate).
.subckt array_light_column BL BLB WL0 VDD VSS
xon BL BLB WL0 VDD VSS anicol_cell
xoff BL BLB VSS VDD VSS anicol_cell
cbl BL VSS 12f
cblb BLB VSS 12f
.ends array_light_column

* A neighbouring slice: its own periphery on four light columns and an idle replica line. It
* loads the shared control lines and the clamp rail as in the macro.
.subckt array_light_slice WL0 CSEL0 CSEL1 CSEL2 CSEL3 CSEL_N0 CSEL_N1 CSEL_N2 CSEL_N3
+ RESTORE EQ_N REN REN_N WDEN D SAE Q VREFN VCL VDD VDDP VSS
xcol0 BL0 BLB0 WL0 VDD VSS array_light_column
xcol1 BL1 BLB1 WL0 VDD VSS array_light_column
xcol2 BL2 BLB2 WL0 VDD VSS array_light_column
xcol3 BL3 BLB3 WL0 VDD VSS array_light_column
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
* Row 0 is the addressed row; the code is held at 8.
.subckt array_macro SEL0 SEL1 SEL2 SEL3 WLON RESTORE_ON EQ_ON WRITE READ SENSE RAIL_ON
+ D0 D1 D2 D3 Q0 Q1 Q2 Q3 VCL VDD VSS

* header and shared rail
xpwr VSS PD_N VDDP VDD VSS anicol_pwr
xdac VSS VSS VSS VDDP REN REN_N VSS VREFN VDDP VSS anicol_dac_core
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
xwl_en WLON WL_EN VDDP VSS array_line
xrestore RESTORE_ON RESTORE VDDP VSS array_line
xeq EQ_ON eq_on_n VDDP VSS anicol_inv
xeq_n eq_on_n EQ_N VDDP VSS array_line
xwden WRITE WDEN VDDP VSS array_line
xren READ REN VDDP VSS array_line
xren_a READ ren_on_n VDDP VSS anicol_inv
xren_n ren_on_n REN_N VDDP VSS array_line wn=3u wp=6u
xsae SENSE SAE VDDP VSS array_line
xvcl_en RAIL_ON VCL_EN VDDP VSS array_line wn=1.2u wp=1.6u

* row decoder at row 0, with the wordline clamp released
xrowdec VSS VSS VSS VSS WL_EN VSS WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12
+ WL13 WL14 WL15 VDDP VDD VSS anicol_rowdec

* slice 0 in full, the other three lighter
xslice0 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ VSS VSS VSS VSS VSS CSEL0 CSEL1 CSEL2 CSEL3 CSEL_N0 CSEL_N1 CSEL_N2 CSEL_N3
+ VSS VDDP RESTORE EQ_N REN REN_N WDEN D0 SAE Q0 VREFN VSS VCL VDD VDDP VSS anicol_slice
xslice1 WL0 CSEL0 CSEL1 CSEL2 CSEL3 CSEL_N0 CSEL_N1 CSEL_N2 CSEL_N3
+ RESTORE EQ_N REN REN_N WDEN D1 SAE Q1 VREFN VCL VDD VDDP VSS array_light_slice
xslice2 WL0 CSEL0 CSEL1 CSEL2 CSEL3 CSEL_N0 CSEL_N1 CSEL_N2 CSEL_N3
+ RESTORE EQ_N REN REN_N WDEN D2 SAE Q2 VREFN VCL VDD VDDP VSS array_light_slice
xslice3 WL0 CSEL0 CSEL1 CSEL2 CSEL3 CSEL_N0 CSEL_N1 CSEL_N2 CSEL_N3
+ RESTORE EQ_N REN REN_N WDEN D3 SAE Q3 VREFN VCL VDD VDDP VSS array_light_slice

* rows 1 to 15 of the lighter slices, 12 access gates each (estimate)
cl_wl1 WL1 VSS 8f
cl_wl2 WL2 VSS 8f
cl_wl3 WL3 VSS 8f
cl_wl4 WL4 VSS 8f
cl_wl5 WL5 VSS 8f
cl_wl6 WL6 VSS 8f
cl_wl7 WL7 VSS 8f
cl_wl8 WL8 VSS 8f
cl_wl9 WL9 VSS 8f
cl_wl10 WL10 VSS 8f
cl_wl11 WL11 VSS 8f
cl_wl12 WL12 VSS 8f
cl_wl13 WL13 VSS 8f
cl_wl14 WL14 VSS 8f
cl_wl15 WL15 VSS 8f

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

.param vdd=1.2
vdd vdd 0 {vdd}

* The run starts from an operating point at the end of a read, with REN high, so that the DAC has
* set VREFN and the rail is at its level. REN falls at 0.9 ns, then come writes of 1 at 1 ns and
* of 0 at 11 ns into word 0 (0x5 and 0xA on the four slices), each with its wordline held 2 ns.
* Edges are 100 ps at the inputs of the control's output stages. With REN falling at 0.2 ns, right
* after the operating point, the run stopped at 0.38 ns at ff, 1.08 V, 85 C ("timestep too small"
* at pd_n).
vsel0 sel0 0 pwl(0 0 1.3n 0 1.40n {vdd} 4.3n {vdd} 4.40n 0 11.3n 0 11.40n {vdd} 14.3n {vdd} 14.40n 0)
vwlon wlon 0 pwl(0 0 1.9n 0 2.00n {vdd} 3.9n {vdd} 4.00n 0 11.9n 0 12.00n {vdd} 13.9n {vdd} 14.00n 0)
vwrite write 0 pwl(0 0 1.3n 0 1.40n {vdd} 4.3n {vdd} 4.40n 0 11.3n 0 11.40n {vdd} 14.3n {vdd} 14.40n 0)
veq eq 0 pwl(0 0 4.3n 0 4.40n {vdd} 4.8n {vdd} 4.90n 0 14.3n 0 14.40n {vdd} 14.8n {vdd} 14.90n 0)
vrestore restore 0 pwl(0 {vdd} 1.3n {vdd} 1.40n 0 4.8n 0 4.90n {vdd} 11.3n {vdd} 11.40n 0 14.8n 0 14.90n {vdd})
vread read 0 pwl(0 {vdd} 0.9n {vdd} 1.00n 0)
vd0 d0 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)
vd1 d1 0 pwl(0 0 10n 0 10.1n {vdd})
vidle idle 0 0
vrail rail 0 pwl(0 {vdd} 6n {vdd} 6.1n 0 10.95n 0 11.05n {vdd} 16n {vdd} 16.1n 0)

xmacro sel0 idle idle idle wlon restore eq write read idle rail d0 d1 d0 d1 q0 q1 q2 q3 vcl vdd 0
+ array_macro
cq0 q0 0 20f
cq1 q1 0 20f
cq2 q2 0 20f
cq3 q3 0 20f

* word 0 of slice 0 starts at 0; its row holds 1 0 1 in the half-selected columns, and rows 1 and 2
* of the written column hold 0 and 1
.ic v(xmacro.xslice0.xarray.xcell_0_0.bitb)={vdd} v(xmacro.xslice0.xarray.xcell_0_0.bit)=0
.ic v(xmacro.xslice0.xarray.xcell_0_1.bitb)=0 v(xmacro.xslice0.xarray.xcell_0_1.bit)={vdd}
.ic v(xmacro.xslice0.xarray.xcell_0_2.bitb)={vdd} v(xmacro.xslice0.xarray.xcell_0_2.bit)=0
.ic v(xmacro.xslice0.xarray.xcell_0_3.bitb)=0 v(xmacro.xslice0.xarray.xcell_0_3.bit)={vdd}
.ic v(xmacro.xslice0.xarray.xcell_1_0.bitb)={vdd} v(xmacro.xslice0.xarray.xcell_1_0.bit)=0
.ic v(xmacro.xslice0.xarray.xcell_2_0.bitb)=0 v(xmacro.xslice0.xarray.xcell_2_0.bit)={vdd}

.control
set num_threads=1
save vdd vcl xmacro.wl0 xmacro.xslice0.bl1 xmacro.xslice0.xarray.xcell_0_0.bitb
+ xmacro.xslice0.xarray.xcell_0_1.bitb xmacro.xslice0.xarray.xcell_0_2.bitb xmacro.xslice0.xarray.xcell_0_3.bitb
+ xmacro.xslice0.xarray.xcell_1_0.bitb xmacro.xslice0.xarray.xcell_2_0.bitb
* A 0.1 ns step limit stopped at 0.62 ns at ss, 1.32 V, 0 C under trapezoidal integration
* ("timestep too small"), while REN fell after the operating point; 50 ps carries it.
tran 0.05n 21n 0 0.05n
rusage totiter
rusage time
let half = v(vdd)[0]/2

* the written cell after each write
meas tran written_after_1 find v(xmacro.xslice0.xarray.xcell_0_0.bitb) at=10.5n
meas tran written_after_0 find v(xmacro.xslice0.xarray.xcell_0_0.bitb) at=20.5n
let write_errors = (written_after_1 gt half) + (written_after_0 lt half)

* half-selected cells of row 0 and unselected cells of the written column, at their worst
meas tran half1_max max v(xmacro.xslice0.xarray.xcell_0_1.bitb) from=1n to=21n
meas tran half2_min min v(xmacro.xslice0.xarray.xcell_0_2.bitb) from=1n to=21n
meas tran half3_max max v(xmacro.xslice0.xarray.xcell_0_3.bitb) from=1n to=21n
meas tran colrow1_min min v(xmacro.xslice0.xarray.xcell_1_0.bitb) from=1n to=21n
meas tran colrow2_max max v(xmacro.xslice0.xarray.xcell_2_0.bitb) from=1n to=21n
let flips = (half1_max gt half) + (half2_min lt half) + (half3_max gt half) + (colrow1_min lt half) + (colrow2_max gt half)

* half-selected bitline and clamp rail while the wordlines are up
meas tran half_bl_min min v(xmacro.xslice0.bl1) from=2n to=4n
meas tran vcl_start find v(vcl) at=1.9n
meas tran vcl_low min v(vcl) from=2n to=4n
let half_bl_min_mv = half_bl_min * 1e3
let vcl_mv = vcl_start * 1e3
let vcl_sag_mv = (vcl_start - vcl_low) * 1e3
print flips write_errors half_bl_min_mv vcl_mv vcl_sag_mv
.endc
.end
