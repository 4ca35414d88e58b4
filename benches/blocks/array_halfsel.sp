Anicol unselected cells of slice 0's addressed row and column through two writes with 2 ns wordlines and a read, among the macro's drivers and clamp rail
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
.include ../../spice/anicol_lwl.sp
.include ../../spice/anicol_rowdec.sp
.include ../../spice/anicol_array.sp
.include ../../spice/anicol_periphery.sp
.include ../../spice/anicol_slice.sp
.include array_fixture.sp

.param vdd=1.2
vdd vdd 0 {vdd}

* The run starts from an operating point at the end of a read, with REN high, so that the DAC has
* set VREFN and the rail is at its level. REN falls at 0.9 ns, then come writes of 1 at 1 ns and
* of 0 at 11 ns into word 0 (0x5 and 0xA on the four slices), each with its wordline held 2 ns,
* and a read of word 0 at 21 ns.
* Edges are 100 ps at the inputs of the control's output stages. With REN falling at 0.2 ns, right
* after the operating point, the run stopped at 0.38 ns at ff, 1.08 V, 85 C ("timestep too small"
* at pd_n).
vsel0 sel0 0 pwl(0 0 1.3n 0 1.40n {vdd} 4.3n {vdd} 4.40n 0 11.3n 0 11.40n {vdd} 14.3n {vdd} 14.40n 0
+ 21.3n 0 21.4n {vdd} 23.5n {vdd} 23.6n 0)
vwlon wlon 0 pwl(0 0 1.9n 0 2.00n {vdd} 3.9n {vdd} 4.00n 0 11.9n 0 12.00n {vdd} 13.9n {vdd} 14.00n 0
+ 21.8n 0 21.9n {vdd} 23.2n {vdd} 23.3n 0)
vwrite write 0 pwl(0 0 1.3n 0 1.40n {vdd} 4.3n {vdd} 4.40n 0 11.3n 0 11.40n {vdd} 14.3n {vdd} 14.40n 0)
veq eq 0 pwl(0 0 4.3n 0 4.40n {vdd} 4.8n {vdd} 4.90n 0 14.3n 0 14.40n {vdd} 14.8n {vdd} 14.90n 0)
vrestore restore 0 pwl(0 {vdd} 1.3n {vdd} 1.40n 0 4.8n 0 4.90n {vdd} 11.3n {vdd} 11.40n 0 14.8n 0 14.90n {vdd}
+ 21.3n {vdd} 21.4n 0 24.3n 0 24.4n {vdd})
vread read 0 pwl(0 {vdd} 0.9n {vdd} 1.00n 0 21.3n 0 21.4n {vdd} 23.6n {vdd} 23.7n 0)
vsense sense 0 pwl(0 0 23.2n 0 23.3n {vdd})
vd0 d0 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)
vd1 d1 0 pwl(0 0 10n 0 10.1n {vdd})
vidle idle 0 0
vrail rail 0 pwl(0 {vdd} 6n {vdd} 6.1n 0 10.95n 0 11.05n {vdd} 16n {vdd} 16.1n 0 20.95n 0 21.05n {vdd}
+ 26n {vdd} 26.1n 0)

xmacro sel0 idle idle idle wlon restore eq write read sense rail d0 d1 d0 d1 q0 q1 q2 q3 vcl vdd 0
+ array_macro
cq0 q0 0 20f
cq1 q1 0 20f
cq2 q2 0 20f
cq3 q3 0 20f

* word 0 of slice 0 starts at 0, the other cells of its row hold 1 0 1, and rows 1 and 2 of the
* written column hold 0 and 1
.ic v(xmacro.xslice0.xarray.xcell_0_0.bitb)={vdd} v(xmacro.xslice0.xarray.xcell_0_0.bit)=0
.ic v(xmacro.xslice0.xarray.xcell_0_1.bitb)=0 v(xmacro.xslice0.xarray.xcell_0_1.bit)={vdd}
.ic v(xmacro.xslice0.xarray.xcell_0_2.bitb)={vdd} v(xmacro.xslice0.xarray.xcell_0_2.bit)=0
.ic v(xmacro.xslice0.xarray.xcell_0_3.bitb)=0 v(xmacro.xslice0.xarray.xcell_0_3.bit)={vdd}
.ic v(xmacro.xslice0.xarray.xcell_1_0.bitb)={vdd} v(xmacro.xslice0.xarray.xcell_1_0.bit)=0
.ic v(xmacro.xslice0.xarray.xcell_2_0.bitb)=0 v(xmacro.xslice0.xarray.xcell_2_0.bit)={vdd}

.control
set num_threads=1
save vdd vcl xmacro.wl0_0 xmacro.xslice0.bl1 xmacro.xslice0.xarray.xcell_0_0.bitb
+ xmacro.xslice0.xarray.xcell_0_1.bitb xmacro.xslice0.xarray.xcell_0_2.bitb xmacro.xslice0.xarray.xcell_0_3.bitb
+ xmacro.xslice0.xarray.xcell_1_0.bitb xmacro.xslice0.xarray.xcell_2_0.bitb
* A 0.1 ns step limit stopped at 0.62 ns at ss, 1.32 V, 0 C under trapezoidal integration
* ("timestep too small"), while REN fell after the operating point; 50 ps carries it.
tran 0.05n 31n 0 0.05n
rusage totiter
rusage time
let half = v(vdd)[0]/2

* the written cell after each write
meas tran written_after_1 find v(xmacro.xslice0.xarray.xcell_0_0.bitb) at=10.5n
meas tran written_after_0 find v(xmacro.xslice0.xarray.xcell_0_0.bitb) at=20.5n
let write_errors = (written_after_1 gt half) + (written_after_0 lt half)

* the other cells of row 0 and the unselected cells of the written column, at their worst through
* the writes and the read
meas tran half1_max max v(xmacro.xslice0.xarray.xcell_0_1.bitb) from=1n to=31n
meas tran half2_min min v(xmacro.xslice0.xarray.xcell_0_2.bitb) from=1n to=31n
meas tran half3_max max v(xmacro.xslice0.xarray.xcell_0_3.bitb) from=1n to=31n
meas tran colrow1_min min v(xmacro.xslice0.xarray.xcell_1_0.bitb) from=1n to=31n
meas tran colrow2_max max v(xmacro.xslice0.xarray.xcell_2_0.bitb) from=1n to=31n
let flips = (half1_max gt half) + (half2_min lt half) + (half3_max gt half) + (colrow1_min lt half) + (colrow2_max gt half)

* the next column's bitline and the clamp rail while the first wordline is up
meas tran half_bl_min min v(xmacro.xslice0.bl1) from=2n to=4n
meas tran vcl_start find v(vcl) at=1.9n
meas tran vcl_low min v(vcl) from=2n to=4n
let half_bl_min_mv = half_bl_min * 1e3
let vcl_mv = vcl_start * 1e3
let vcl_sag_mv = (vcl_start - vcl_low) * 1e3
print flips write_errors half_bl_min_mv vcl_mv vcl_sag_mv
.endc
.end
