Anicol row decoder delay from WL_EN to a wordline loaded by 16 cells
.lib cornerMOSlv.lib mos_tt
.include ../../spice/anicol_inv.sp
.include ../../spice/anicol_nand2.sp
.include ../../spice/anicol_nand3.sp
.include ../../spice/anicol_cell.sp
.include ../../spice/anicol_rowdec.sp

.param vdd=1.2 vcl=0.7

* one row of 16 cells on shared bitlines
.subckt row WL BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 BLB VDD VSS
xc0 BL0 BLB WL VDD VSS anicol_cell
xc1 BL1 BLB WL VDD VSS anicol_cell
xc2 BL2 BLB WL VDD VSS anicol_cell
xc3 BL3 BLB WL VDD VSS anicol_cell
xc4 BL4 BLB WL VDD VSS anicol_cell
xc5 BL5 BLB WL VDD VSS anicol_cell
xc6 BL6 BLB WL VDD VSS anicol_cell
xc7 BL7 BLB WL VDD VSS anicol_cell
xc8 BL8 BLB WL VDD VSS anicol_cell
xc9 BL9 BLB WL VDD VSS anicol_cell
xc10 BL10 BLB WL VDD VSS anicol_cell
xc11 BL11 BLB WL VDD VSS anicol_cell
xc12 BL12 BLB WL VDD VSS anicol_cell
xc13 BL13 BLB WL VDD VSS anicol_cell
xc14 BL14 BLB WL VDD VSS anicol_cell
xc15 BL15 BLB WL VDD VSS anicol_cell
.ends row

* supplies
vdd vdd 0 {vdd}
vddp vddpsrc 0 {vdd}
rddp vddpsrc vddp 1
vvcl vclsrc 0 {vcl}
rvcl vclsrc vcl 100

* stimulus, 50 ps edges through 100 ohm
vra0 ra0s 0 0
vra1 ra1s 0 0
vra2 ra2s 0 pwl(0 {vdd} 0.1n {vdd} 0.15n 0)
vra3 ra3s 0 0
ven ens 0 pwl(0 0 0.8n 0 0.85n {vdd} 2.5n {vdd} 2.55n 0)
vclamp clamps 0 0
rra0 ra0s ra0 100
rra1 ra1s ra1 100
rra2 ra2s ra2 100
rra3 ra3s ra3 100
ren ens wl_en 100
rclamp clamps wl_clamp 100

xdec ra0 ra1 ra2 ra3 wl_en wl_clamp wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ vddp vdd 0 anicol_rowdec

* the selected row and the one that was selected before the address changed
xrow0 wl0 vcl vcl vcl vcl vcl vcl vcl vcl vcl vcl vcl vcl vcl vcl vcl vcl vcl vdd 0 row
xrow4 wl4 vcl vcl vcl vcl vcl vcl vcl vcl vcl vcl vcl vcl vcl vcl vcl vcl vcl vdd 0 row

* figures
.meas tran wl_rise_delay trig v(wl_en) val='0.5*vdd' rise=1 targ v(wl0) val='0.5*vdd' rise=1
.meas tran wl_fall_delay trig v(wl_en) val='0.5*vdd' fall=1 targ v(wl0) val='0.5*vdd' fall=1
.meas tran wl_rise_time trig v(wl0) val='0.1*vdd' rise=1 targ v(wl0) val='0.9*vdd' rise=1
.meas tran wl_unsel_max max v(wl4) from=0.5n to=3.5n
.meas tran wl_other_max max v(wl1) from=0.5n to=3.5n

.control
set num_threads=1
save wl_en wl0 wl4 wl1
tran 2p 3.5n
.endc
.end
