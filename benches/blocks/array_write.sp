Anicol write of 1 and 0 through write driver, column mux and a 16-cell column, then equalize and restore
.lib cornerMOSlv.lib mos_tt
.include ../../spice/anicol_inv.sp
.include ../../spice/anicol_cell.sp
.include ../../spice/anicol_colmux.sp
.include ../../spice/anicol_restore.sp
.include ../../spice/anicol_wdrv.sp

.param vdd=1.2 vcl=0.7
.temp 27
.options method=gear reltol=1e-4

* one column of 16 cells, row 0 driven, rows 1 to 15 held off
.subckt column BL BLB WL0 WLOFF VDD VSS
xc0 BL BLB WL0 VDD VSS anicol_cell
xc1 BL BLB WLOFF VDD VSS anicol_cell
xc2 BL BLB WLOFF VDD VSS anicol_cell
xc3 BL BLB WLOFF VDD VSS anicol_cell
xc4 BL BLB WLOFF VDD VSS anicol_cell
xc5 BL BLB WLOFF VDD VSS anicol_cell
xc6 BL BLB WLOFF VDD VSS anicol_cell
xc7 BL BLB WLOFF VDD VSS anicol_cell
xc8 BL BLB WLOFF VDD VSS anicol_cell
xc9 BL BLB WLOFF VDD VSS anicol_cell
xc10 BL BLB WLOFF VDD VSS anicol_cell
xc11 BL BLB WLOFF VDD VSS anicol_cell
xc12 BL BLB WLOFF VDD VSS anicol_cell
xc13 BL BLB WLOFF VDD VSS anicol_cell
xc14 BL BLB WLOFF VDD VSS anicol_cell
xc15 BL BLB WLOFF VDD VSS anicol_cell
* bitline wire, 16 cell pitches (wire estimate)
cbl BL VSS 10f
cblb BLB VSS 10f
.ends column

* supplies and clamp rail, 500 ohm stands in for the rail generator (estimate)
vdd vdd 0 {vdd}
vddp vddpsrc 0 {vdd}
rddp vddpsrc vddp 1
vvcl vclsrc 0 {vcl}
rvcl vclsrc vcl 500

* access timing, two writes at 10 ns period, 50 ps edges through 100 ohm
vcsel csels 0 pwl(0 0 0.3n 0 0.35n {vdd} 2.8n {vdd} 2.85n 0 10.3n 0 10.35n {vdd} 12.8n {vdd} 12.85n 0)
vcseln cselns 0 pwl(0 {vdd} 0.3n {vdd} 0.35n 0 2.8n 0 2.85n {vdd} 10.3n {vdd} 10.35n 0 12.8n 0 12.85n {vdd})
vwden wdens 0 pwl(0 0 0.3n 0 0.35n {vdd} 2.8n {vdd} 2.85n 0 10.3n 0 10.35n {vdd} 12.8n {vdd} 12.85n 0)
vwl wls 0 pwl(0 0 1.0n 0 1.05n {vdd} 2.5n {vdd} 2.55n 0 11.0n 0 11.05n {vdd} 12.5n {vdd} 12.55n 0)
veqn eqns 0 pwl(0 {vdd} 2.8n {vdd} 2.85n 0 3.3n 0 3.35n {vdd} 12.8n {vdd} 12.85n 0 13.3n 0 13.35n {vdd})
vrestore restores 0 pwl(0 {vdd} 0.3n {vdd} 0.35n 0 3.3n 0 3.35n {vdd} 10.3n {vdd} 10.35n 0 13.3n 0 13.35n {vdd})
vd ds 0 pwl(0 {vdd} 10.15n {vdd} 10.2n 0)
voff offs 0 0
rcsel csels csel0 100
rcseln cselns csel_n0 100
rwden wdens wden 100
rwl wls wl0 100
reqn eqns eq_n 100
rrestore restores restore 100
rd ds d 100
roff offs off 100
ron vddp on 100

* slice: column 0 written, columns 1 to 3 half-selected
xcol0 bl0 blb0 wl0 off vdd 0 column
xcol1 bl1 blb1 wl0 off vdd 0 column
xcol2 bl2 blb2 wl0 off vdd 0 column
xcol3 bl3 blb3 wl0 off vdd 0 column
xmux bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 rbl dl dlb csel0 off off off csel_n0 on on on off on vddp 0
+ anicol_colmux
xrst bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 rbl rblb dl dlb rl vcl csel0 off off off csel_n0 on on on off on restore eq_n vddp 0
+ anicol_restore
xwdrv dl dlb d wden vddp 0 anicol_wdrv

* conveyor source junctions and data line wire (estimate)
cdl dl 0 30f
cdlb dlb 0 20f
crl rl 0 30f
* replica bitline (wire estimate)
crbl rbl 0 10f
crblb rblb 0 10f

* start from a stored 0 in the written cell, and a 1 0 1 pattern across the half-selected ones
.ic v(xcol0.xc0.bitb)={vdd} v(xcol0.xc0.bit)=0
.ic v(xcol1.xc0.bitb)=0 v(xcol1.xc0.bit)={vdd}
.ic v(xcol2.xc0.bitb)={vdd} v(xcol2.xc0.bit)=0
.ic v(xcol3.xc0.bitb)=0 v(xcol3.xc0.bit)={vdd}

* figures
.meas tran write1_time trig v(wl0) val='0.5*vdd' rise=1 targ v(xcol0.xc0.bitb) val='0.5*vdd' fall=1
.meas tran write1_slack trig v(xcol0.xc0.bitb) val='0.5*vdd' fall=1 targ v(wl0) val='0.5*vdd' fall=1
.meas tran write1_bitb find v(xcol0.xc0.bitb) at=9.5n
.meas tran write0_time trig v(wl0) val='0.5*vdd' rise=2 targ v(xcol0.xc0.bitb) val='0.5*vdd' rise=1
.meas tran write0_slack trig v(xcol0.xc0.bitb) val='0.5*vdd' rise=1 targ v(wl0) val='0.5*vdd' fall=2
.meas tran write0_bitb find v(xcol0.xc0.bitb) at=19.5n
.meas tran bl_after_write1 find v(bl0) at=9.9n
.meas tran blb_after_write1 find v(blb0) at=9.9n
.meas tran bl_after_write0 find v(bl0) at=19.9n
.meas tran blb_after_write0 find v(blb0) at=19.9n
.meas tran bl_at_4ns find v(bl0) at=4n
.meas tran blb_at_4ns find v(blb0) at=4n
.meas tran dl_after_write0 find v(dl) at=19.9n
.meas tran dl_min min v(dl) from=0.3n to=20n
.meas tran vcl_rail find v(vcl) at=19.9n
.meas tran half1_max max v(xcol1.xc0.bitb) from=0.5n to=20n
.meas tran half2_min min v(xcol2.xc0.bitb) from=0.5n to=20n
.meas tran half3_max max v(xcol3.xc0.bitb) from=0.5n to=20n

.control
set num_threads=1
save wl0 dl dlb bl0 blb0 vcl xcol0.xc0.bitb xcol1.xc0.bitb xcol2.xc0.bitb xcol3.xc0.bitb
tran 5p 20n
.endc
.end
