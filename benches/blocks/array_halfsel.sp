Anicol half-selected cells during a 2 ns wordline with a column being written, at two clamp rail levels
.lib cornerMOSlv.lib mos_tt
.include ../../spice/anicol_inv.sp
.include ../../spice/anicol_cell.sp
.include ../../spice/anicol_colmux.sp
.include ../../spice/anicol_restore.sp
.include ../../spice/anicol_wdrv.sp

.param vdd=1.2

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
vvcl vclsrc 0 dc 0.55
rvcl vclsrc vcl 500

* access timing, two writes at 10 ns period with the wordline held 2 ns, 50 ps edges through 100 ohm
vcsel csels 0 pwl(0 0 0.3n 0 0.35n {vdd} 3.3n {vdd} 3.35n 0 10.3n 0 10.35n {vdd} 13.3n {vdd} 13.35n 0)
vcseln cselns 0 pwl(0 {vdd} 0.3n {vdd} 0.35n 0 3.3n 0 3.35n {vdd} 10.3n {vdd} 10.35n 0 13.3n 0 13.35n {vdd})
vwden wdens 0 pwl(0 0 0.3n 0 0.35n {vdd} 3.3n {vdd} 3.35n 0 10.3n 0 10.35n {vdd} 13.3n {vdd} 13.35n 0)
vwl wls 0 pwl(0 0 1.0n 0 1.05n {vdd} 3.0n {vdd} 3.05n 0 11.0n 0 11.05n {vdd} 13.0n {vdd} 13.05n 0)
veqn eqns 0 pwl(0 {vdd} 3.3n {vdd} 3.35n 0 3.8n 0 3.85n {vdd} 13.3n {vdd} 13.35n 0 13.8n 0 13.85n {vdd})
vrestore restores 0 pwl(0 {vdd} 0.3n {vdd} 0.35n 0 3.8n 0 3.85n {vdd} 10.3n {vdd} 10.35n 0 13.8n 0 13.85n {vdd})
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
* unselected rows of the written column, both data
.ic v(xcol0.xc1.bitb)={vdd} v(xcol0.xc1.bit)=0
.ic v(xcol0.xc2.bitb)=0 v(xcol0.xc2.bit)={vdd}

* figures for each rail level, suffix _055 and _075
.control
set num_threads=1
save vdd bl1 blb1 wl0 xcol0.xc0.bitb xcol1.xc0.bitb xcol2.xc0.bitb xcol3.xc0.bitb xcol0.xc1.bitb xcol0.xc2.bitb
alter vvcl dc=0.55
tran 5p 20n
let half = v(vdd)[0]/2
meas tran written_after_1_055 find v(xcol0.xc0.bitb) at=9.5n
meas tran written_after_0_055 find v(xcol0.xc0.bitb) at=19.5n
meas tran half1_max_055 max v(xcol1.xc0.bitb) from=0.5n to=20n
meas tran half2_min_055 min v(xcol2.xc0.bitb) from=0.5n to=20n
meas tran half3_max_055 max v(xcol3.xc0.bitb) from=0.5n to=20n
meas tran colrow1_min_055 min v(xcol0.xc1.bitb) from=0.5n to=20n
meas tran colrow2_max_055 max v(xcol0.xc2.bitb) from=0.5n to=20n
meas tran half_bl_min_055 min v(bl1) from=0.5n to=20n
meas tran half_bl_at_10ns_055 find v(bl1) at=9.9n
let flips_055 = (half1_max_055 gt half) + (half2_min_055 lt half) + (half3_max_055 gt half) + (colrow1_min_055 lt half) + (colrow2_max_055 gt half)
let write_errors_055 = (written_after_1_055 gt half) + (written_after_0_055 lt half)
print flips_055 write_errors_055

alter vvcl dc=0.75
tran 5p 20n
let half = v(vdd)[0]/2
meas tran written_after_1_075 find v(xcol0.xc0.bitb) at=9.5n
meas tran written_after_0_075 find v(xcol0.xc0.bitb) at=19.5n
meas tran half1_max_075 max v(xcol1.xc0.bitb) from=0.5n to=20n
meas tran half2_min_075 min v(xcol2.xc0.bitb) from=0.5n to=20n
meas tran half3_max_075 max v(xcol3.xc0.bitb) from=0.5n to=20n
meas tran colrow1_min_075 min v(xcol0.xc1.bitb) from=0.5n to=20n
meas tran colrow2_max_075 max v(xcol0.xc2.bitb) from=0.5n to=20n
meas tran half_bl_min_075 min v(bl1) from=0.5n to=20n
meas tran half_bl_at_10ns_075 find v(bl1) at=9.9n
let flips_075 = (half1_max_075 gt half) + (half2_min_075 lt half) + (half3_max_075 gt half) + (colrow1_min_075 lt half) + (colrow2_max_075 gt half)
let write_errors_075 = (written_after_1_075 gt half) + (written_after_0_075 lt half)
print flips_075 write_errors_075
.endc
.end
