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
.include ../../spice/anicol_lwl.sp
.include ../../spice/anicol_rowdec.sp
.include ../../spice/anicol_array.sp
.include ../../spice/anicol_periphery.sp
.include ../../spice/anicol_slice.sp
.include array_fixture.sp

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

* word 0 of slice 0 holds 1 in the read cell and 0 1 0 in the other cells of its row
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
  save vdd vcl q0 xmacro.ren xmacro.sae xmacro.wl0_0 xmacro.xslice0.bl0 xmacro.xslice0.bl1 xmacro.xslice0.blb0 xmacro.xslice0.xperiphery.dl xmacro.xslice0.xperiphery.out xmacro.xslice0.xperiphery.outr xmacro.xslice0.xarray.xcell_0_0.bitb xmacro.xslice0.xarray.xcell_0_1.bitb xmacro.xslice0.xarray.xcell_0_2.bitb xmacro.xslice0.xarray.xcell_0_3.bitb
  tran 0.1n 9n 0 0.1n
  rusage totiter
  let half = v(vdd)[0]/2

  * bitlines and rail as the wordline rises
  meas tran bl_unsel_at_wl find v(xmacro.xslice0.bl1) when v(xmacro.wl0_0)=half rise=1
  meas tran bl_sel_at_wl find v(xmacro.xslice0.bl0) when v(xmacro.wl0_0)=half rise=1
  meas tran blb_sel_at_wl find v(xmacro.xslice0.blb0) when v(xmacro.wl0_0)=half rise=1
  meas tran vcl_ren find v(vcl) when v(xmacro.ren)=half rise=1
  meas tran dl_ren find v(xmacro.xslice0.xperiphery.dl) when v(xmacro.ren)=half rise=1

  * the read cell and the other cells of its row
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
