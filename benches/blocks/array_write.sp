Anicol write of 1 and 0 into slice 0 among the macro's drivers and clamp rail, then the read after the write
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
.include ../../spice/anicol_hold.sp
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
xhold BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 WL0 VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS
+ VSS VSS VSS VSS CSEL_N0 CSEL_N1 CSEL_N2 CSEL_N3 RESTORE WDEN VDDP VSS anicol_hold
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

* A shunt on every node carries the start from the operating point, which stopped with "timestep
* too small" at pd_n: at 0.62 ns at ff, 1.08 V, 85 C without one, and with 1 Tohm at 2.35 ns at tt
* and 1.30 ns at sf once the DAC core carried REN's fixed load. 100 Gohm draws at most 13 pA from
* a node.
.option rshunt=1e11
vdd vdd 0 {vdd}

* Cycles of 10 ns: six reads with no wordline that set the reference and the rail, as the
* calibration's compares do in the macro, a write of 1 to word 0 at 60 ns (0x5 on the four
* slices), a write of 0 at 70 ns (0xA) and a read at 80 ns. With two such reads, the held VREFN
* and the rail were still settling at the read, and at ss 0 C the 0 read gave 6.8 mV at SAE (-5.7
* mV once the write recovery's sinks loaded VREFN) with the rail 200 mV below its value at 20 ns.
* Edges are 100 ps at the inputs of the control's output stages. The first read starts at 2.3 ns:
* started at 0.3 ns, right after the operating point, it stopped the run at 0.68 ns at ss, 1.32 V,
* 0 C ("timestep too small" at pd_n).
vsel0 sel0 0 pwl(0 0 60.3n 0 60.4n {vdd} 62.8n {vdd} 62.9n 0 70.3n 0 70.4n {vdd} 72.8n {vdd}
+ 72.9n 0 80.3n 0 80.4n {vdd} 82.5n {vdd} 82.6n 0)
vwlon wlon 0 pwl(0 0 61n 0 61.1n {vdd} 62.5n {vdd} 62.6n 0 71n 0 71.1n {vdd} 72.5n {vdd} 72.6n 0
+ 80.8n 0 80.9n {vdd} 82.2n {vdd} 82.3n 0)
vwrite write 0 pwl(0 0 60.3n 0 60.4n {vdd} 62.8n {vdd} 62.9n 0 70.3n 0 70.4n {vdd} 72.8n {vdd}
+ 72.9n 0)
veq eq 0 pwl(0 0 62.8n 0 62.9n {vdd} 63.3n {vdd} 63.4n 0 72.8n 0 72.9n {vdd} 73.3n {vdd} 73.4n 0)
vrestore restore 0 pwl(0 {vdd} 2.3n {vdd} 2.4n 0 5.3n 0 5.4n {vdd} 10.3n {vdd} 10.4n 0 13.3n 0
+ 13.4n {vdd} 20.3n {vdd} 20.4n 0 23.3n 0 23.4n {vdd} 30.3n {vdd} 30.4n 0 33.3n 0 33.4n {vdd}
+ 40.3n {vdd} 40.4n 0 43.3n 0 43.4n {vdd} 50.3n {vdd} 50.4n 0 53.3n 0 53.4n {vdd} 60.3n {vdd}
+ 60.4n 0 63.3n 0 63.4n {vdd} 70.3n {vdd} 70.4n 0 73.3n 0 73.4n {vdd} 80.3n {vdd} 80.4n 0 83.3n 0
+ 83.4n {vdd})
vread read 0 pwl(0 0 2.3n 0 2.4n {vdd} 4.6n {vdd} 4.7n 0 10.3n 0 10.4n {vdd} 12.6n {vdd} 12.7n 0
+ 20.3n 0 20.4n {vdd} 22.6n {vdd} 22.7n 0 30.3n 0 30.4n {vdd} 32.6n {vdd} 32.7n 0 40.3n 0
+ 40.4n {vdd} 42.6n {vdd} 42.7n 0 50.3n 0 50.4n {vdd} 52.6n {vdd} 52.7n 0 80.3n 0 80.4n {vdd}
+ 82.6n {vdd} 82.7n 0)
vsense sense 0 pwl(0 0 4.2n 0 4.3n {vdd} 10.3n {vdd} 10.4n 0 12.2n 0 12.3n {vdd} 20.3n {vdd}
+ 20.4n 0 22.2n 0 22.3n {vdd} 30.3n {vdd} 30.4n 0 32.2n 0 32.3n {vdd} 40.3n {vdd} 40.4n 0 42.2n 0
+ 42.3n {vdd} 50.3n {vdd} 50.4n 0 52.2n 0 52.3n {vdd} 60.3n {vdd} 60.4n 0 82.2n 0 82.3n {vdd}
+ 90n {vdd} 90.1n 0)
vd0 d0 0 pwl(0 {vdd} 65n {vdd} 65.1n 0)
vd1 d1 0 pwl(0 0 65n 0 65.1n {vdd})
vidle idle 0 0
* the rail's enable follows the clock, as VCL_EN does in the macro (CLK high or the access under way)
vrail rail 0 pwl(0 {vdd} 5n {vdd} 5.1n 0 9.95n 0 10.05n {vdd} 15n {vdd} 15.1n 0 19.95n 0
+ 20.05n {vdd} 25n {vdd} 25.1n 0 29.95n 0 30.05n {vdd} 35n {vdd} 35.1n 0 39.95n 0 40.05n {vdd}
+ 45n {vdd} 45.1n 0 49.95n 0 50.05n {vdd} 55n {vdd} 55.1n 0 59.95n 0 60.05n {vdd} 65n {vdd}
+ 65.1n 0 69.95n 0 70.05n {vdd} 75n {vdd} 75.1n 0 79.95n 0 80.05n {vdd} 85n {vdd} 85.1n 0)

xmacro sel0 idle idle idle wlon restore eq write read sense rail d0 d1 d0 d1 q0 q1 q2 q3 vcl vdd 0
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
save vdd q0 vcl xmacro.ren xmacro.sae xmacro.xslice0.xperiphery.dl xmacro.xslice0.xperiphery.out
+ xmacro.xslice0.xperiphery.outr xmacro.xslice0.xarray.xcell_0_0.bitb xmacro.xslice0.xarray.xcell_0_1.bitb
+ xmacro.xslice0.xarray.xcell_0_2.bitb xmacro.xslice0.xarray.xcell_0_3.bitb
+ xmacro.xslice0.xarray.xcell_1_0.bitb xmacro.xslice0.xarray.xcell_2_0.bitb xmacro.wl0
tran 0.1n 90n 0 0.1n
rusage totiter
rusage time
let half = v(vdd)[0]/2

* writes and the read that follows
meas tran write1_bitb find v(xmacro.xslice0.xarray.xcell_0_0.bitb) at=69.5n
meas tran write0_bitb find v(xmacro.xslice0.xarray.xcell_0_0.bitb) at=79.5n
meas tran q_read find v(q0) at=89.5n
let write_errors = (write1_bitb gt half) + (write0_bitb lt half)
let read_errors = q_read gt half
meas tran write1_time trig v(xmacro.wl0) val=half rise=1 targ v(xmacro.xslice0.xarray.xcell_0_0.bitb) val=half fall=1
meas tran write1_slack trig v(xmacro.xslice0.xarray.xcell_0_0.bitb) val=half fall=1 targ v(xmacro.wl0) val=half fall=1
meas tran write0_time trig v(xmacro.wl0) val=half rise=2 targ v(xmacro.xslice0.xarray.xcell_0_0.bitb) val=half rise=1
meas tran write0_slack trig v(xmacro.xslice0.xarray.xcell_0_0.bitb) val=half rise=1 targ v(xmacro.wl0) val=half fall=2

* half-selected cells of row 0 and unselected cells of the written column, at the end
meas tran half1_end find v(xmacro.xslice0.xarray.xcell_0_1.bitb) at=89.5n
meas tran half2_end find v(xmacro.xslice0.xarray.xcell_0_2.bitb) at=89.5n
meas tran half3_end find v(xmacro.xslice0.xarray.xcell_0_3.bitb) at=89.5n
meas tran row1_end find v(xmacro.xslice0.xarray.xcell_1_0.bitb) at=89.5n
meas tran row2_end find v(xmacro.xslice0.xarray.xcell_2_0.bitb) at=89.5n
let cell_flips = (half1_end gt half) + (half2_end lt half) + (half3_end gt half) + (row1_end lt half) + (row2_end gt half)

* data line below ground after the writes
meas tran dl_low min v(xmacro.xslice0.xperiphery.dl) from=60n to=90n
let dl_min_mv = dl_low * 1e3

* Clamp rail and data line at REN of the read after the writes, and the latch signal at SAE. The
* drop is taken against the rail just before the read, the sag against the rail after the idle
* cycle before the writes, so a rail that the writes pull down shows in the sag. The rail starts
* from an operating point here and may still be settling at 60 ns, so these are printed for comparison
* and the whole-macro checkerboard bounds the rail.
meas tran vcl_idle find v(vcl) at=59.9n
meas tran vcl_rest find v(vcl) at=80.1n
meas tran vcl_ren find v(vcl) when v(xmacro.ren)=half rise=7
meas tran dl_ren find v(xmacro.xslice0.xperiphery.dl) when v(xmacro.ren)=half rise=7
meas tran signal_zero find v(xmacro.xslice0.xperiphery.out) when v(xmacro.sae)=half rise=7
meas tran signal_zero_r find v(xmacro.xslice0.xperiphery.outr) when v(xmacro.sae)=half rise=7
let vcl_drop_mv = abs(vcl_ren - vcl_rest) * 1e3
let vcl_sag_mv = abs(vcl_ren - vcl_idle) * 1e3
let dl_offset_mv = abs(dl_ren - vcl_ren) * 1e3
let vcl_mv = vcl_idle * 1e3
let sae_zero_mv = (signal_zero - signal_zero_r) * 1e3
let write1_ns = write1_time * 1e9
let write1_slack_ns = write1_slack * 1e9
let write0_ns = write0_time * 1e9
let write0_slack_ns = write0_slack * 1e9
print write_errors read_errors cell_flips dl_min_mv vcl_mv vcl_drop_mv vcl_sag_mv dl_offset_mv sae_zero_mv
print write1_ns write1_slack_ns write0_ns write0_slack_ns
.endc
.end
