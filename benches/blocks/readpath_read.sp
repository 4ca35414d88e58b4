readpath_read: reads after writes through the four slices' read path, real DAC core, clamp rail and header
.lib cornerMOSlv.lib mos_tt
.include ../../spice/anicol_inv.sp
.include ../../spice/anicol_nand2.sp
.include ../../spice/anicol_nor2.sp
.include ../../spice/anicol_cell.sp
.include ../../spice/anicol_colmux.sp
.include ../../spice/anicol_conveyor.sp
.include ../../spice/anicol_dac_out.sp
.include ../../spice/anicol_pwr.sp
.include ../../spice/anicol_latch.sp
.include ../../spice/anicol_wdrv.sp
.include ../../spice/anicol_restore.sp
.include ../../spice/anicol_hold.sp
.include ../../spice/anicol_dac_core.sp
.include ../../spice/anicol_vcl_gen.sp
.include ../../spice/anicol_periphery.sp
.param vdd=1.2

* The operating point under the cells' conditions failed at ss, 1.32 V, 0 C (node pd_n) until
* every node had a 1 Tohm shunt, which gmin stepping then carries.
.option rshunt=1e12

* Eight cycles of 10 ns, times in ns after each clock edge, for the control at ss: access start
* 0.7, wordline 1.5, SAE and the end of a read wordline 2.7, REN and CSEL end 3.0, write
* wordline end 2.9, RESTORE back 3.9. Cycles 0 to 3 read row 0. Cycle 4 writes 0 over a 1 at
* row 1, cycle 5 reads it, cycle 6 writes 1 over a 0 at row 0 and cycle 7 reads it, all in
* column 0 of every slice.
* The held VREFN settles only while REN is high, so the four first reads settle it as the
* calibration's compares do in the macro, and the rail's level is taken after them. With one
* read the level came from a reference still 8 to 32 mV from where the later reads held it.

* selected column: 16 cells, rows 0 and 1 on their wordlines
.subckt column16 BL BLB WLA WLB VDD VSS vdd=1.2 sa=0 sb=1
xc0 BL BLB WLA VDD VSS anicol_cell
xc1 BL BLB WLB VDD VSS anicol_cell
xc2 BL BLB VSS VDD VSS anicol_cell
xc3 BL BLB VSS VDD VSS anicol_cell
xc4 BL BLB VSS VDD VSS anicol_cell
xc5 BL BLB VSS VDD VSS anicol_cell
xc6 BL BLB VSS VDD VSS anicol_cell
xc7 BL BLB VSS VDD VSS anicol_cell
xc8 BL BLB VSS VDD VSS anicol_cell
xc9 BL BLB VSS VDD VSS anicol_cell
xc10 BL BLB VSS VDD VSS anicol_cell
xc11 BL BLB VSS VDD VSS anicol_cell
xc12 BL BLB VSS VDD VSS anicol_cell
xc13 BL BLB VSS VDD VSS anicol_cell
xc14 BL BLB VSS VDD VSS anicol_cell
xc15 BL BLB VSS VDD VSS anicol_cell
cw_bl BL VSS 6f
cw_blb BLB VSS 6f
.ic v(xc0.bit)={vdd*sa} v(xc0.bitb)={vdd*(1-sa)} v(xc1.bit)={vdd*sb} v(xc1.bitb)={vdd*(1-sb)}
.ic v(xc2.bit)={vdd} v(xc2.bitb)=0 v(xc3.bit)=0 v(xc3.bitb)={vdd} v(xc4.bit)={vdd} v(xc4.bitb)=0
.ic v(xc5.bit)=0 v(xc5.bitb)={vdd} v(xc6.bit)={vdd} v(xc6.bitb)=0 v(xc7.bit)=0 v(xc7.bitb)={vdd}
.ic v(xc8.bit)={vdd} v(xc8.bitb)=0 v(xc9.bit)=0 v(xc9.bitb)={vdd} v(xc10.bit)={vdd} v(xc10.bitb)=0
.ic v(xc11.bit)=0 v(xc11.bitb)={vdd} v(xc12.bit)={vdd} v(xc12.bitb)=0 v(xc13.bit)=0 v(xc13.bitb)={vdd}
.ic v(xc14.bit)={vdd} v(xc14.bitb)=0 v(xc15.bit)=0 v(xc15.bitb)={vdd}
.ends column16

* other columns: the two cells on the driven rows, the 14 idle cells as their junctions (estimate)
.subckt column2 BL BLB WLA WLB VDD VSS vdd=1.2 sa=0 sb=1
xc0 BL BLB WLA VDD VSS anicol_cell
xc1 BL BLB WLB VDD VSS anicol_cell
cw_bl BL VSS 8f
cw_blb BLB VSS 8f
.ic v(xc0.bit)={vdd*sa} v(xc0.bitb)={vdd*(1-sa)} v(xc1.bit)={vdd*sb} v(xc1.bitb)={vdd*(1-sb)}
.ends column2

* one slice: columns, replica bitline load, idle-column hold and periphery
.subckt slice WLA WLB CSEL0 CSEL_N0 RESTORE EQ_N REN REN_N WDEN D SAE Q VREFN VCL
+ VDD VDDP VSS VDDH vdd=1.2
xcol0 BL0 BLB0 WLA WLB VDD VSS column2 vdd={vdd} sa=0 sb=1
xcol1 BL1 BLB1 WLA WLB VDD VSS column2 vdd={vdd} sa=1 sb=0
xcol2 BL2 BLB2 WLA WLB VDD VSS column2 vdd={vdd} sa=0 sb=1
xcol3 BL3 BLB3 WLA WLB VDD VSS column2 vdd={vdd} sa=1 sb=0
crbl RBL VSS 9f
crblb RBLB VSS 9f
xhold BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 WLA WLB VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS
+ CSEL_N0 VDDP VDDP VDDP RESTORE WDEN VDDH VSS anicol_hold
xperiphery BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 RBL RBLB
+ CSEL0 VSS VSS VSS CSEL_N0 VDDP VDDP VDDP VSS VDDP RESTORE EQ_N REN REN_N WDEN
+ D SAE Q VREFN VSS VCL VDDP VSS anicol_periphery
.ends slice

.subckt slice0 WLA WLB CSEL0 CSEL_N0 RESTORE EQ_N REN REN_N WDEN D SAE Q VREFN VCL
+ VDD VDDP VSS VDDH vdd=1.2
xcol0 BL0 BLB0 WLA WLB VDD VSS column16 vdd={vdd} sa=0 sb=1
xcol1 BL1 BLB1 WLA WLB VDD VSS column2 vdd={vdd} sa=1 sb=0
xcol2 BL2 BLB2 WLA WLB VDD VSS column2 vdd={vdd} sa=0 sb=1
xcol3 BL3 BLB3 WLA WLB VDD VSS column2 vdd={vdd} sa=1 sb=0
crbl RBL VSS 9f
crblb RBLB VSS 9f
xhold BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 WLA WLB VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS
+ CSEL_N0 VDDP VDDP VDDP RESTORE WDEN VDDH VSS anicol_hold
xperiphery BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 RBL RBLB
+ CSEL0 VSS VSS VSS CSEL_N0 VDDP VDDP VDDP VSS VDDP RESTORE EQ_N REN REN_N WDEN
+ D SAE Q VREFN VSS VCL VDDP VSS anicol_periphery
.ends slice0

* supply and header; each block's share of VDDP goes through its own meter
vdd vdd 0 {vdd}
vss vss 0 0
vpd pd 0 0
xpwr pd pd_n vddp vdd vss anicol_pwr
vmslices vddp vddp_slices 0
vmhold vddp vddp_hold 0
vmcore vddp vddp_core 0
vmrail vddp vddp_rail 0

* control stand-ins: each signal comes from a driver of the control's size, fed with 100 ps edges
vren_in ren_in 0 pwl(0 {vdd} 0.7n {vdd} 0.8n 0 3n 0 3.1n {vdd} 10n {vdd} 10.7n {vdd} 10.8n 0 13n 0
+ 13.1n {vdd} 20n {vdd} 20.7n {vdd} 20.8n 0 23n 0 23.1n {vdd} 30n {vdd} 30.7n {vdd} 30.8n 0 33n 0
+ 33.1n {vdd} 50.7n {vdd} 50.8n 0 53n 0 53.1n {vdd} 70.7n {vdd} 70.8n 0 73n 0 73.1n {vdd})
xren ren_in ren vddp vss anicol_inv wn=0.8u wp=1.6u
vrenn_in renn_in 0 pwl(0 0 0.7n 0 0.8n {vdd} 3n {vdd} 3.1n 0 10n 0 10.7n 0 10.8n {vdd} 13n {vdd}
+ 13.1n 0 20n 0 20.7n 0 20.8n {vdd} 23n {vdd} 23.1n 0 30n 0 30.7n 0 30.8n {vdd} 33n {vdd} 33.1n 0
+ 50.7n 0 50.8n {vdd} 53n {vdd} 53.1n 0 70.7n 0 70.8n {vdd} 73n {vdd} 73.1n 0)
xrenn renn_in ren_n vddp vss anicol_inv wn=3u wp=6u
vcsel_in csel_in 0 pwl(0 {vdd} 0.7n {vdd} 0.8n 0 2.9n 0 3n {vdd} 10n {vdd} 10.7n {vdd} 10.8n 0
+ 12.9n 0 13n {vdd} 20n {vdd} 20.7n {vdd} 20.8n 0 22.9n 0 23n {vdd} 30n {vdd} 30.7n {vdd} 30.8n 0
+ 32.9n 0 33n {vdd} 40.7n {vdd} 40.8n 0 43n 0 43.1n {vdd} 50.7n {vdd} 50.8n 0 52.9n 0 53n {vdd}
+ 60.7n {vdd} 60.8n 0 63n 0 63.1n {vdd} 70.7n {vdd} 70.8n 0 72.9n 0 73n {vdd})
xcsel csel_in csel0 vddp vss anicol_inv wn=1.5u wp=3u
vcseln_in cseln_in 0 pwl(0 0 0.7n 0 0.8n {vdd} 2.9n {vdd} 3n 0 10n 0 10.7n 0 10.8n {vdd}
+ 12.9n {vdd} 13n 0 20n 0 20.7n 0 20.8n {vdd} 22.9n {vdd} 23n 0 30n 0 30.7n 0 30.8n {vdd}
+ 32.9n {vdd} 33n 0 40.7n 0 40.8n {vdd} 43n {vdd} 43.1n 0 50.7n 0 50.8n {vdd} 52.9n {vdd} 53n 0
+ 60.7n 0 60.8n {vdd} 63n {vdd} 63.1n 0 70.7n 0 70.8n {vdd} 72.9n {vdd} 73n 0)
xcseln cseln_in csel_n0 vddp vss anicol_inv wn=1.5u wp=3u
vrestore_in restore_in 0 pwl(0 0 0.7n 0 0.8n {vdd} 3.9n {vdd} 4n 0 10n 0 10.7n 0 10.8n {vdd}
+ 13.9n {vdd} 14n 0 20n 0 20.7n 0 20.8n {vdd} 23.9n {vdd} 24n 0 30n 0 30.7n 0 30.8n {vdd}
+ 33.9n {vdd} 34n 0 40.7n 0 40.8n {vdd} 43.9n {vdd} 44n 0 50.7n 0 50.8n {vdd} 53.9n {vdd} 54n 0
+ 60.7n 0 60.8n {vdd} 63.9n {vdd} 64n 0 70.7n 0 70.8n {vdd} 73.9n {vdd} 74n 0)
xrestore restore_in restore vddp vss anicol_inv wn=0.8u wp=1.6u
vsae_in sae_in 0 pwl(0 0 0.7n 0 0.8n {vdd} 2.7n {vdd} 2.8n 0 10n 0 10.7n 0 10.8n {vdd} 12.7n {vdd}
+ 12.8n 0 20n 0 20.7n 0 20.8n {vdd} 22.7n {vdd} 22.8n 0 30n 0 30.7n 0 30.8n {vdd} 32.7n {vdd}
+ 32.8n 0 40.7n 0 40.8n {vdd} 52.7n {vdd} 52.8n 0 60.7n 0 60.8n {vdd} 72.7n {vdd} 72.8n 0)
xsae sae_in sae vddp vss anicol_inv wn=0.8u wp=1.6u
vwden_in wden_in 0 pwl(0 {vdd} 10n {vdd} 20n {vdd} 30n {vdd} 40.7n {vdd} 40.8n 0 43.1n 0
+ 43.2n {vdd} 60.7n {vdd} 60.8n 0 63.1n 0 63.2n {vdd})
xwden wden_in wden vddp vss anicol_inv wn=0.8u wp=1.6u
veqn_in eqn_in 0 pwl(0 0 10n 0 20n 0 30n 0 43.2n 0 43.3n {vdd} 43.8n {vdd} 43.9n 0 63.2n 0
+ 63.3n {vdd} 63.8n {vdd} 63.9n 0)
xeqn eqn_in eq_n vddp vss anicol_inv wn=0.8u wp=1.6u
vd_in d_in 0 pwl(0 {vdd} 10n {vdd} 20n {vdd} 30n {vdd} 55n {vdd} 55.1n 0)
xd d_in d vddp vss anicol_inv wn=0.6u wp=1.2u
vvclen_in vclen_in 0 pwl(0 0 5.5n 0 5.6n {vdd} 10n {vdd} 10.1n 0 15.5n 0 15.6n {vdd} 20n {vdd}
+ 20.1n 0 25.5n 0 25.6n {vdd} 30n {vdd} 30.1n 0 35.5n 0 35.6n {vdd} 40n {vdd} 40.1n 0 45.5n 0
+ 45.6n {vdd} 50n {vdd} 50.1n 0 55.5n 0 55.6n {vdd} 60n {vdd} 60.1n 0 65.5n 0 65.6n {vdd}
+ 70n {vdd} 70.1n 0 75.5n 0 75.6n {vdd})
xvclen vclen_in vcl_en vddp vss anicol_inv wn=1.2u wp=1.6u
vwla_in wla_in 0 pwl(0 {vdd} 1.5n {vdd} 1.6n 0 2.7n 0 2.8n {vdd} 10n {vdd} 11.5n {vdd} 11.6n 0
+ 12.7n 0 12.8n {vdd} 20n {vdd} 21.5n {vdd} 21.6n 0 22.7n 0 22.8n {vdd} 30n {vdd} 31.5n {vdd}
+ 31.6n 0 32.7n 0 32.8n {vdd} 61.5n {vdd} 61.6n 0 62.9n 0 63n {vdd} 71.5n {vdd} 71.6n 0 72.7n 0
+ 72.8n {vdd})
xwla wla_in wla vddp vss anicol_inv wn=1u wp=2.5u
vwlb_in wlb_in 0 pwl(0 {vdd} 10n {vdd} 20n {vdd} 30n {vdd} 41.5n {vdd} 41.6n 0 42.9n 0 43n {vdd}
+ 51.5n {vdd} 51.6n 0 52.7n 0 52.8n {vdd})
xwlb wlb_in wlb vddp vss anicol_inv wn=1u wp=2.5u
vcode3 code3 0 {vdd}

* wire estimates of the lines that cross the slices, as in the macro
cw_ren ren vss 16f
cw_ren_n ren_n vss 16f
cw_sae sae vss 16f
cw_wden wden vss 16f
cw_eq_n eq_n vss 16f
cw_restore restore vss 16f
cw_csel0 csel0 vss 16f
cw_csel_n0 csel_n0 vss 16f
cw_vrefn vrefn vss 16f
cw_vcl vcl vss 16f
cw_wla wla vss 30f
cw_wlb wlb vss 30f

* reference and rail, shared by the slices
xdac vss vss vss code3 ren ren_n vss vrefn vddp_core vss anicol_dac_core
xvcl vcl vrefn vcl_en pd_n vddp_rail vss anicol_vcl_gen

* slices
xs0 wla wlb csel0 csel_n0 restore eq_n ren ren_n wden d sae q0 vrefn vcl vdd vddp_slices vss vddp_hold slice0 vdd={vdd}
xs1 wla wlb csel0 csel_n0 restore eq_n ren ren_n wden d sae q1 vrefn vcl vdd vddp_slices vss vddp_hold slice vdd={vdd}
xs2 wla wlb csel0 csel_n0 restore eq_n ren ren_n wden d sae q2 vrefn vcl vdd vddp_slices vss vddp_hold slice vdd={vdd}
xs3 wla wlb csel0 csel_n0 restore eq_n ren ren_n wden d sae q3 vrefn vcl vdd vddp_slices vss vddp_hold slice vdd={vdd}
cq0 q0 vss 20f
cq1 q1 vss 20f
cq2 q2 vss 20f
cq3 q3 vss 20f

.control
set num_threads=1
save vcl vrefn vddp ren sae wla wlb csel0 csel_n0 q0 q1 restore xs0.xperiphery.xlatch.s1 xs0.xperiphery.xlatch.s2
+ xs0.xperiphery.xlatch.o1 xs0.xperiphery.xlatch.o2
+ xs0.bl0 xs0.blb0 xs0.bl1 xs0.blb1 xs0.xperiphery.dl xs0.xperiphery.dlb xs0.xperiphery.rl
+ xs0.xperiphery.out xs0.xperiphery.outr xs0.xperiphery.xconveyor.cd
+ i(vmslices) i(vmhold) i(vmcore) i(vmrail)
+ xs0.xcol0.xc0.bit xs0.xcol0.xc0.bitb xs0.xcol0.xc1.bit xs0.xcol0.xc1.bitb
+ xs0.xcol1.xc0.bit xs0.xcol1.xc0.bitb xs0.xcol1.xc1.bit xs0.xcol1.xc1.bitb
+ xs0.xcol2.xc0.bit xs0.xcol2.xc0.bitb xs0.xcol2.xc1.bit xs0.xcol2.xc1.bitb
+ xs0.xcol3.xc0.bit xs0.xcol3.xc0.bitb xs0.xcol3.xc1.bit xs0.xcol3.xc1.bitb
+ xs3.xcol1.xc0.bit xs3.xcol1.xc0.bitb xs3.xcol2.xc0.bit xs3.xcol2.xc0.bitb xs3.xcol3.xc0.bit xs3.xcol3.xc0.bitb
+ @n.xs0.xperiphery.xconveyor.xcell.nsg13_lv_nmos[vdss]
tran 5p 80n
rusage totiter

let half = vddp[0]/2
let dl = xs0.xperiphery.dl
let sig = xs0.xperiphery.out - xs0.xperiphery.outr
let split = abs(xs0.xperiphery.xlatch.o1 - xs0.xperiphery.xlatch.o2)
let outcm = (xs0.xperiphery.out + xs0.xperiphery.outr)/2
meas tran vcl_level find vcl at=39.9n
meas tran vrefn_level find vrefn at=39.9n

* reads after the writes, in cycles 2 and 4
let vcl_error = 0
let dl_error = 0
let read_errors = 0
foreach k 5 7
  let t0 = $k*10e-9
  let tend = t0 + 10e-9
  meas tran tren when ren=$&half rise=1 from=$&t0
  meas tran tsae when sae=$&half rise=1 from=$&t0
  meas tran tren_off when ren=$&half fall=1 from=$&tren
  meas tran vcl_ren find vcl at=$&tren
  * rail just before the access, to split its error from the read's own start
  let tpre_access = t0 + 0.6e-9
  meas tran vcl_pre find vcl at=$&tpre_access
  meas tran vrefn_pre find vrefn at=$&tpre_access
  meas tran dl_ren find dl at=$&tren
  meas tran vcl_min min vcl from=$&tren to=$&tend
  meas tran dlmax max dl from=$&tren to=$&tsae
  meas tran dlmin min dl from=$&tren to=$&tsae
  meas tran blmax max xs0.bl0 from=$&tren to=$&tsae
  meas tran blmin min xs0.bl0 from=$&tren to=$&tsae
  meas tran vsig find sig at=$&tsae
  meas tran vout find xs0.xperiphery.out at=$&tsae
  meas tran vdsat_conv find @n.xs0.xperiphery.xconveyor.xcell.nsg13_lv_nmos[vdss] at=$&tsae
  meas tran vcd find xs0.xperiphery.xconveyor.cd at=$&tsae
  meas tran vdl_sae find dl at=$&tsae
  meas tran qend find q0 at=$&tend

  * Kickback of the latch onto DL and OUT, from SAE until REN falls and the drain switches
  * cut DL off. DL's own drift is taken out as the slope over the 0.2 ns before SAE.
  let tpre = tsae - 0.2e-9
  meas tran dl_pre find dl at=$&tpre
  meas tran outcm_pre find outcm at=$&tpre
  meas tran outcm_sae find outcm at=$&tsae
  let kwin = (time gt tsae) * (time lt tren_off)
  let dl_wave = (dl - vdl_sae - (vdl_sae - dl_pre)*(time - tsae)/0.2e-9) * kwin
  let out_wave = (outcm - outcm_sae - (outcm_sae - outcm_pre)*(time - tsae)/0.2e-9) * kwin
  meas tran tsplit when split=$&half rise=1 from=$&tsae
  meas tran qslices integ i(vmslices) from=$&t0 to=$&tend
  meas tran qhold integ i(vmhold) from=$&t0 to=$&tend
  meas tran qcore integ i(vmcore) from=$&t0 to=$&tend
  meas tran qrail integ i(vmrail) from=$&t0 to=$&tend
  if $k = 5
    set bit = 0
    meas tran tq when xs0.xperiphery.xlatch.s1=$&half rise=1 from=$&tsae
  else
    set bit = 1
    meas tran tq when xs0.xperiphery.xlatch.s2=$&half rise=1 from=$&tsae
  end
  let vcl_dev = (vcl_ren - vcl_level)*1e3
  let vcl_before = (vcl_pre - vcl_level)*1e3
  let vcl_start = (vcl_ren - vcl_pre)*1e3
  let vrefn_shift = (vrefn_pre - vrefn_level)*1e3
  let dl_dev = (dl_ren - vcl_ren)*1e3
  let sag = (vcl_level - vcl_min)*1e3
  let exc = (dlmax - dlmin)*1e3
  let swing = (blmax - blmin)*1e3
  let sigmv = vsig*1e3
  let decide = (tq - tsae)*1e9
  let split_ns = (tsplit - tsae)*1e9
  let dl_kick = vecmin(dl_wave)*1e3
  if vecmax(dl_wave) > abs(vecmin(dl_wave))
    let dl_kick = vecmax(dl_wave)*1e3
  end
  let out_kick = vecmin(out_wave)*1e3

  * Q settles at the last sample on the wrong side of VDD/2; a Q that does not change shows no time
  let window = (time gt tsae) * (time lt tend)
  let wrong = (((q0 - half)*(qend - half)) lt 0) * window
  let qlast = vecmax(time*wrong)
  let conv_margin = (vcd - vdl_sae - vdsat_conv)*1e3
  let e_slices = qslices*1e12*vddp[0]
  let e_hold = qhold*1e12*vddp[0]
  let e_core = qcore*1e12*vddp[0]
  let e_rail = qrail*1e12*vddp[0]
  if abs(vcl_dev) > vcl_error
    let vcl_error = abs(vcl_dev)
  end
  if abs(dl_dev) > dl_error
    let dl_error = abs(dl_dev)
  end
  if $bit = 1
    if qend < half
      let read_errors = read_errors + 1
    end
  else
    if qend > half
      let read_errors = read_errors + 1
    end
  end
  echo "vcl_at_ren_mv_stored$bit = $&vcl_dev"
  echo "dl_minus_vcl_at_ren_mv_stored$bit = $&dl_dev"
  echo "vcl_before_access_mv_stored$bit = $&vcl_before"
  echo "vcl_read_start_mv_stored$bit = $&vcl_start"
  echo "vrefn_held_shift_mv_stored$bit = $&vrefn_shift"
  echo "vcl_sag_mv_stored$bit = $&sag"
  echo "dl_excursion_mv_stored$bit = $&exc"
  echo "bl_swing_mv_stored$bit = $&swing"
  echo "signal_at_sae_mv_stored$bit = $&sigmv"
  echo "out_at_sae_v_stored$bit = $&vout"
  echo "conveyor_sat_margin_mv_stored$bit = $&conv_margin"
  echo "latch_decision_ns_stored$bit = $&decide"
  echo "latch_split_ns_stored$bit = $&split_ns"
  echo "dl_kick_mv_stored$bit = $&dl_kick"
  echo "out_kick_mv_stored$bit = $&out_kick"
  if qlast > 0
    let sae_q = (qlast - tsae)*1e9
    echo "sae_to_q_ns_stored$bit = $&sae_q"
  else
    echo "Q did not change on the read of $bit"
  end
  echo "q_stored$bit = $&qend"
  echo "energy_slices_pj_stored$bit = $&e_slices"
  echo "energy_hold_pj_stored$bit = $&e_hold"
  echo "energy_dac_core_pj_stored$bit = $&e_core"
  echo "energy_rail_pj_stored$bit = $&e_rail"
end

echo "vcl_at_ren_error_mv = $&vcl_error"
echo "dl_at_ren_error_mv = $&dl_error"
echo "read_errors = $&read_errors"

* half-selected cells and the two written cells: smallest swing over the run, signed so that a
* flip is negative, and the cells that end in the wrong state
let held = 10
let lost = 0
let last = length(time) - 1
let swing = vecmin(v(xs0.xcol1.xc0.bit) - v(xs0.xcol1.xc0.bitb))
if swing < held
  let held = swing
end
let swing = (v(xs0.xcol1.xc0.bit) - v(xs0.xcol1.xc0.bitb))[last]
if swing < 0
  let lost = lost + 1
end
let swing = vecmin(v(xs0.xcol3.xc0.bit) - v(xs0.xcol3.xc0.bitb))
if swing < held
  let held = swing
end
let swing = (v(xs0.xcol3.xc0.bit) - v(xs0.xcol3.xc0.bitb))[last]
if swing < 0
  let lost = lost + 1
end
let swing = vecmin(v(xs0.xcol2.xc1.bit) - v(xs0.xcol2.xc1.bitb))
if swing < held
  let held = swing
end
let swing = (v(xs0.xcol2.xc1.bit) - v(xs0.xcol2.xc1.bitb))[last]
if swing < 0
  let lost = lost + 1
end
let swing = vecmin(v(xs3.xcol1.xc0.bit) - v(xs3.xcol1.xc0.bitb))
if swing < held
  let held = swing
end
let swing = (v(xs3.xcol1.xc0.bit) - v(xs3.xcol1.xc0.bitb))[last]
if swing < 0
  let lost = lost + 1
end
let swing = vecmin(v(xs3.xcol3.xc0.bit) - v(xs3.xcol3.xc0.bitb))
if swing < held
  let held = swing
end
let swing = (v(xs3.xcol3.xc0.bit) - v(xs3.xcol3.xc0.bitb))[last]
if swing < 0
  let lost = lost + 1
end
let swing = (v(xs0.xcol0.xc0.bit) - v(xs0.xcol0.xc0.bitb))[last]
if swing < 0
  let lost = lost + 1
end
let swing = vecmin(v(xs0.xcol2.xc0.bitb) - v(xs0.xcol2.xc0.bit))
if swing < held
  let held = swing
end
let swing = (v(xs0.xcol2.xc0.bitb) - v(xs0.xcol2.xc0.bit))[last]
if swing < 0
  let lost = lost + 1
end
let swing = vecmin(v(xs0.xcol1.xc1.bitb) - v(xs0.xcol1.xc1.bit))
if swing < held
  let held = swing
end
let swing = (v(xs0.xcol1.xc1.bitb) - v(xs0.xcol1.xc1.bit))[last]
if swing < 0
  let lost = lost + 1
end
let swing = vecmin(v(xs0.xcol3.xc1.bitb) - v(xs0.xcol3.xc1.bit))
if swing < held
  let held = swing
end
let swing = (v(xs0.xcol3.xc1.bitb) - v(xs0.xcol3.xc1.bit))[last]
if swing < 0
  let lost = lost + 1
end
let swing = vecmin(v(xs3.xcol2.xc0.bitb) - v(xs3.xcol2.xc0.bit))
if swing < held
  let held = swing
end
let swing = (v(xs3.xcol2.xc0.bitb) - v(xs3.xcol2.xc0.bit))[last]
if swing < 0
  let lost = lost + 1
end
let swing = (v(xs0.xcol0.xc1.bitb) - v(xs0.xcol0.xc1.bit))[last]
if swing < 0
  let lost = lost + 1
end
echo "half_selected_swing_min_v = $&held"
echo "cells_lost = $&lost"
let dlmin_all = vecmin(dl)
echo "dl_min_v = $&dlmin_all"
.endc
.end
