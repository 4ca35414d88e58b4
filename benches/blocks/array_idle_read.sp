Anicol first read after the bitlines have leaked to 0 V with the clock stopped, among the macro's drivers and clamp rail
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

* Each case starts from an operating point at the end of a read, REN high and RESTORE low, with
* every bitline and the data line held at 0 V: the DAC has set VREFN and the rail is enabled. REN
* falls and RESTORE rises at 0.1 ns, then word 0 is read at 1 ns, as in the macro's cycle. Edges are
* 100 ps at the inputs of the control's output stages.
vsel0 sel0 0 pwl(0 0 1.3n 0 1.40n {vdd} 3.5n {vdd} 3.60n 0)
vwlon wlon 0 pwl(0 0 1.8n 0 1.90n {vdd} 3.2n {vdd} 3.30n 0)
vrestore restore 0 pwl(0 0 0.1n 0 0.20n {vdd} 1.3n {vdd} 1.40n 0 4.3n 0 4.40n {vdd})
vread read 0 pwl(0 {vdd} 0.1n {vdd} 0.20n 0 1.3n 0 1.40n {vdd} 3.6n {vdd} 3.70n 0)
vsense sense 0 pwl(0 0 3.2n 0 3.30n {vdd})
vrail rail 0 pwl(0 {vdd} 6n {vdd} 6.1n 0)
vidle idle 0 0

xmacro sel0 idle idle idle wlon restore idle idle read sense rail idle idle idle idle q0 q1 q2 q3 vcl vdd 0
+ array_macro
cq0 q0 0 20f
cq1 q1 0 20f
cq2 q2 0 20f
cq3 q3 0 20f

* word 0 of slice 0 holds 1 in the read cell and 0 1 0 across the half-selected ones
.ic v(xmacro.xslice0.xarray.xcell_0_0.bitb)=0 v(xmacro.xslice0.xarray.xcell_0_0.bit)={vdd}
.ic v(xmacro.xslice0.xarray.xcell_0_1.bitb)={vdd} v(xmacro.xslice0.xarray.xcell_0_1.bit)=0
.ic v(xmacro.xslice0.xarray.xcell_0_2.bitb)=0 v(xmacro.xslice0.xarray.xcell_0_2.bit)={vdd}
.ic v(xmacro.xslice0.xarray.xcell_0_3.bitb)={vdd} v(xmacro.xslice0.xarray.xcell_0_3.bit)=0

* bitlines of every slice at 0 V
.ic v(xmacro.xslice0.bl0)=0 v(xmacro.xslice0.bl1)=0 v(xmacro.xslice0.bl2)=0 v(xmacro.xslice0.bl3)=0
.ic v(xmacro.xslice0.blb0)=0 v(xmacro.xslice0.blb1)=0 v(xmacro.xslice0.blb2)=0 v(xmacro.xslice0.blb3)=0
.ic v(xmacro.xslice0.xperiphery.dl)=0
.ic v(xmacro.xslice1.bl0)=0 v(xmacro.xslice1.bl1)=0 v(xmacro.xslice1.bl2)=0 v(xmacro.xslice1.bl3)=0
.ic v(xmacro.xslice1.blb0)=0 v(xmacro.xslice1.blb1)=0 v(xmacro.xslice1.blb2)=0 v(xmacro.xslice1.blb3)=0
.ic v(xmacro.xslice2.bl0)=0 v(xmacro.xslice2.bl1)=0 v(xmacro.xslice2.bl2)=0 v(xmacro.xslice2.bl3)=0
.ic v(xmacro.xslice2.blb0)=0 v(xmacro.xslice2.blb1)=0 v(xmacro.xslice2.blb2)=0 v(xmacro.xslice2.blb3)=0
.ic v(xmacro.xslice3.bl0)=0 v(xmacro.xslice3.bl1)=0 v(xmacro.xslice3.bl2)=0 v(xmacro.xslice3.bl3)=0
.ic v(xmacro.xslice3.blb0)=0 v(xmacro.xslice3.blb1)=0 v(xmacro.xslice3.blb2)=0 v(xmacro.xslice3.blb3)=0

* The rail has leaked as well (leak = 2), and the held VREFN too (leak = 3).
.param leak=1
.if (leak >= 2)
.ic v(vcl)=0
.endif
.if (leak == 3)
.ic v(xmacro.vrefn)=0
.endif

* figures: suffix _kept with the rail held, _lost with the rail leaked, _cold with VREFN lost too
.control
set num_threads=1
set cases = ( kept lost cold )
foreach leak 1 2 3
  set case = $cases[$leak]
  alterparam leak = $leak
  reset
  save vdd vcl q0 xmacro.ren xmacro.sae xmacro.wl0 xmacro.xslice0.bl0 xmacro.xslice0.bl1 xmacro.xslice0.blb0 xmacro.xslice0.xperiphery.dl xmacro.xslice0.xperiphery.out xmacro.xslice0.xperiphery.outr xmacro.xslice0.xarray.xcell_0_0.bitb xmacro.xslice0.xarray.xcell_0_1.bitb xmacro.xslice0.xarray.xcell_0_2.bitb xmacro.xslice0.xarray.xcell_0_3.bitb
  tran 0.1n 9n 0 0.1n
  rusage totiter
  let half = v(vdd)[0]/2

  * bitlines and rail as the wordline rises
  meas tran bl_unsel_at_wl find v(xmacro.xslice0.bl1) when v(xmacro.wl0)=half rise=1
  meas tran bl_sel_at_wl find v(xmacro.xslice0.bl0) when v(xmacro.wl0)=half rise=1
  meas tran blb_sel_at_wl find v(xmacro.xslice0.blb0) when v(xmacro.wl0)=half rise=1
  meas tran vcl_ren find v(vcl) when v(xmacro.ren)=half rise=1
  meas tran dl_ren find v(xmacro.xslice0.xperiphery.dl) when v(xmacro.ren)=half rise=1

  * the read cell and the half-selected cells
  meas tran read_cell_max max v(xmacro.xslice0.xarray.xcell_0_0.bitb) from=0.5n to=9n
  meas tran half1_min min v(xmacro.xslice0.xarray.xcell_0_1.bitb) from=0.5n to=9n
  meas tran half2_max max v(xmacro.xslice0.xarray.xcell_0_2.bitb) from=0.5n to=9n
  meas tran half3_min min v(xmacro.xslice0.xarray.xcell_0_3.bitb) from=0.5n to=9n
  meas tran half1_end find v(xmacro.xslice0.xarray.xcell_0_1.bitb) at=8.9n
  meas tran half2_end find v(xmacro.xslice0.xarray.xcell_0_2.bitb) at=8.9n
  meas tran half3_end find v(xmacro.xslice0.xarray.xcell_0_3.bitb) at=8.9n
  meas tran read_cell_end find v(xmacro.xslice0.xarray.xcell_0_0.bitb) at=8.9n
  meas tran signal find v(xmacro.xslice0.xperiphery.out) when v(xmacro.sae)=half rise=1
  meas tran signal_r find v(xmacro.xslice0.xperiphery.outr) when v(xmacro.sae)=half rise=1
  meas tran q_read find v(q0) at=8.9n

  * a stored 1 reads as Q high
  let flips = (half1_end lt half) + (half2_end gt half) + (half3_end lt half) + (read_cell_end gt half)
  let read_errors = q_read lt half
  let bl_unsel_mv = bl_unsel_at_wl * 1e3
  let bl_sel_mv = bl_sel_at_wl * 1e3
  let blb_sel_mv = blb_sel_at_wl * 1e3
  let vcl_ren_mv = vcl_ren * 1e3
  let dl_offset_mv = (dl_ren - vcl_ren) * 1e3
  let sae_one_mv = (signal - signal_r) * 1e3
  let read_cell_max_mv = read_cell_max * 1e3
  echo "flips_$case = $&flips"
  echo "read_errors_$case = $&read_errors"
  echo "bl_unsel_mv_$case = $&bl_unsel_mv"
  echo "bl_sel_mv_$case = $&bl_sel_mv"
  echo "blb_sel_mv_$case = $&blb_sel_mv"
  echo "vcl_ren_mv_$case = $&vcl_ren_mv"
  echo "dl_offset_mv_$case = $&dl_offset_mv"
  echo "sae_one_mv_$case = $&sae_one_mv"
  echo "read_cell_max_mv_$case = $&read_cell_max_mv"
end
rusage time
.endc
.end
