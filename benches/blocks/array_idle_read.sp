Anicol first read after the bitlines have leaked to 0 V with the clock stopped
.lib cornerMOSlv.lib mos_tt
.include ../../spice/anicol_inv.sp
.include ../../spice/anicol_cell.sp
.include ../../spice/anicol_colmux.sp
.include ../../spice/anicol_restore.sp
.include ../../spice/anicol_wdrv.sp

.param vdd=1.2 vcl=0.7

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

* supplies; the clamp rail is either held by its keeper (rail0 = vcl) or has leaked too (rail0 = 0)
* and comes back in the VCL_EN window (rail0 = 0), or never comes back in time (rail1 = 0),
* 500 ohm standing in for the rail generator (estimate)
.param rail0={vcl} rail1={vcl}
vdd vdd 0 {vdd}
vddp vddpsrc 0 {vdd}
rddp vddpsrc vddp 1
vvcl vclsrc 0 pwl(0 {rail0} 0.1n {rail0} 0.4n {rail1})
rvcl vclsrc vcl 500

* conveyor stand-in on DL, a source at V_CL through 2 kohm from REN at 0.3 ns (estimate)
vconv convs 0 pwl(0 0 0.3n 0 0.35n {vcl})
rconv convs dl 2k

* a read of row 0 in column 0, 50 ps edges through 100 ohm
vcsel csels 0 pwl(0 0 0.3n 0 0.35n {vdd} 2.6n {vdd} 2.65n 0)
vcseln cselns 0 pwl(0 {vdd} 0.3n {vdd} 0.35n 0 2.6n 0 2.65n {vdd})
vwl wls 0 pwl(0 0 1.0n 0 1.05n {vdd} 2.5n {vdd} 2.55n 0)
vrestore restores 0 pwl(0 {vdd} 0.3n {vdd} 0.35n 0 3.3n 0 3.35n {vdd})
voff offs 0 0
rcsel csels csel0 100
rcseln cselns csel_n0 100
rwl wls wl0 100
rrestore restores restore 100
roff offs off 100
ron vddp on 100
reqn vddp eq_n 100

* slice: column 0 written, columns 1 to 3 half-selected
xcol0 bl0 blb0 wl0 off vdd 0 column
xcol1 bl1 blb1 wl0 off vdd 0 column
xcol2 bl2 blb2 wl0 off vdd 0 column
xcol3 bl3 blb3 wl0 off vdd 0 column
xmux bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 rbl dl dlb csel0 off off off csel_n0 on on on off on vddp 0
+ anicol_colmux
xrst bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 rbl rblb dl dlb rl vcl csel0 off off off csel_n0 on on on off on restore eq_n vddp 0
+ anicol_restore
xwdrv dl dlb off off vddp 0 anicol_wdrv

* conveyor source junctions and data line wire (estimate)
cdl dl 0 30f
cdlb dlb 0 20f
crl rl 0 30f
* replica bitline (wire estimate)
crbl rbl 0 10f
crblb rblb 0 10f

* every line at 0 V; a stored 1 in the read cell, and 0 1 0 across the half-selected ones
.ic v(bl0)=0 v(blb0)=0 v(bl1)=0 v(blb1)=0 v(bl2)=0 v(blb2)=0 v(bl3)=0 v(blb3)=0
.ic v(dl)=0 v(dlb)=0 v(rl)=0 v(rbl)=0 v(rblb)=0
.ic v(xcol0.xc0.bitb)=0 v(xcol0.xc0.bit)={vdd}
.ic v(xcol1.xc0.bitb)={vdd} v(xcol1.xc0.bit)=0
.ic v(xcol2.xc0.bitb)=0 v(xcol2.xc0.bit)={vdd}
.ic v(xcol3.xc0.bitb)={vdd} v(xcol3.xc0.bit)=0

* figures: suffix _kept with the rail held, _lost with the rail leaked as well, _dead with no rail
.control
set num_threads=1
save vdd wl0 bl0 blb0 bl1 dl vcl xcol0.xc0.bitb xcol1.xc0.bitb xcol2.xc0.bitb xcol3.xc0.bitb
tran 5p 8n uic
let half = v(vdd)[0]/2
meas tran bl_unsel_at_wl_kept find v(bl1) at=1.03n
meas tran blb_sel_at_wl_kept find v(blb0) at=1.03n
meas tran bl_sel_at_wl_kept find v(bl0) at=1.03n
meas tran read_cell_max_kept max v(xcol0.xc0.bitb) from=0.5n to=8n
meas tran half1_min_kept min v(xcol1.xc0.bitb) from=0.5n to=8n
meas tran half2_max_kept max v(xcol2.xc0.bitb) from=0.5n to=8n
meas tran half3_min_kept min v(xcol3.xc0.bitb) from=0.5n to=8n
meas tran half1_end_kept find v(xcol1.xc0.bitb) at=7.9n
meas tran half2_end_kept find v(xcol2.xc0.bitb) at=7.9n
meas tran half3_end_kept find v(xcol3.xc0.bitb) at=7.9n
meas tran read_cell_end_kept find v(xcol0.xc0.bitb) at=7.9n
let flips_kept = (half1_end_kept lt half) + (half2_end_kept gt half) + (half3_end_kept lt half) + (read_cell_end_kept gt half)
print flips_kept
alterparam rail0=0
reset
tran 5p 8n uic
let half = v(vdd)[0]/2
meas tran bl_unsel_at_wl_lost find v(bl1) at=1.03n
meas tran blb_sel_at_wl_lost find v(blb0) at=1.03n
meas tran bl_sel_at_wl_lost find v(bl0) at=1.03n
meas tran read_cell_max_lost max v(xcol0.xc0.bitb) from=0.5n to=8n
meas tran half1_min_lost min v(xcol1.xc0.bitb) from=0.5n to=8n
meas tran half2_max_lost max v(xcol2.xc0.bitb) from=0.5n to=8n
meas tran half3_min_lost min v(xcol3.xc0.bitb) from=0.5n to=8n
meas tran half1_end_lost find v(xcol1.xc0.bitb) at=7.9n
meas tran half2_end_lost find v(xcol2.xc0.bitb) at=7.9n
meas tran half3_end_lost find v(xcol3.xc0.bitb) at=7.9n
meas tran read_cell_end_lost find v(xcol0.xc0.bitb) at=7.9n
let flips_lost = (half1_end_lost lt half) + (half2_end_lost gt half) + (half3_end_lost lt half) + (read_cell_end_lost gt half)
print flips_lost
alterparam rail1=0
reset
tran 5p 8n uic
let half = v(vdd)[0]/2
meas tran bl_unsel_at_wl_dead find v(bl1) at=1.03n
meas tran blb_sel_at_wl_dead find v(blb0) at=1.03n
meas tran bl_sel_at_wl_dead find v(bl0) at=1.03n
meas tran read_cell_max_dead max v(xcol0.xc0.bitb) from=0.5n to=8n
meas tran half1_min_dead min v(xcol1.xc0.bitb) from=0.5n to=8n
meas tran half2_max_dead max v(xcol2.xc0.bitb) from=0.5n to=8n
meas tran half3_min_dead min v(xcol3.xc0.bitb) from=0.5n to=8n
meas tran half1_end_dead find v(xcol1.xc0.bitb) at=7.9n
meas tran half2_end_dead find v(xcol2.xc0.bitb) at=7.9n
meas tran half3_end_dead find v(xcol3.xc0.bitb) at=7.9n
meas tran read_cell_end_dead find v(xcol0.xc0.bitb) at=7.9n
let flips_dead = (half1_end_dead lt half) + (half2_end_dead gt half) + (half3_end_dead lt half) + (read_cell_end_dead gt half)
print flips_dead
.endc
.end
