Anicol row decoder and local drivers: delay from a column enable to a local wordline loaded by its four cells
.lib cornerMOSlv.lib mos_tt
.include ../../spice/anicol_inv.sp
.include ../../spice/anicol_nand2.sp
.include ../../spice/anicol_nand3.sp
.include ../../spice/anicol_nor2.sp
.include ../../spice/anicol_cell.sp
.include ../../spice/anicol_lwl.sp
.include ../../spice/anicol_rowdec.sp

.param vdd=1.2 vcl=0.7

* the four cells of one word, one a slice, on bitlines at the clamp level
.subckt word WL BL BLB VDD VSS
xc0 BL BLB WL VDD VSS anicol_cell
xc1 BL BLB WL VDD VSS anicol_cell
xc2 BL BLB WL VDD VSS anicol_cell
xc3 BL BLB WL VDD VSS anicol_cell
.ends word

* supplies
vdd vdd 0 {vdd}
vddp vddpsrc 0 {vdd}
rddp vddpsrc vddp 1
vvcl vclsrc 0 {vcl}
rvcl vclsrc vcl 100

* Stimulus, 50 ps edges through 100 ohm. The row lines move from row 4 to row 0 at 0.1 ns, and the
* column 0 enable opens from 0.8 to 2.5 ns, driven by a copy of the control's NAND3.
vlo0 lo0s 0 {vdd}
vhi0 hi0s 0 pwl(0 0 0.1n 0 0.15n {vdd})
vhi1 hi1s 0 pwl(0 {vdd} 0.1n {vdd} 0.15n 0)
ven ens 0 pwl(0 0 0.8n 0 0.85n {vdd} 2.5n {vdd} 2.55n 0)
vclamp clamps 0 0
rlo0 lo0s row_lo0 100
rhi0 hi0s row_hi0 100
rhi1 hi1s row_hi1 100
rlo1 row_lo1 0 100
rlo2 row_lo2 0 100
rlo3 row_lo3 0 100
rhi2 row_hi2 0 100
rhi3 row_hi3 0 100
ren ens en 100
rclamp clamps wl_clamp 100
xen0 en vddp vddp wl_en_n0 vddp 0 anicol_nand3 wn=3u wp=1.5u
xen1 0 vddp vddp wl_en_n1 vddp 0 anicol_nand3 wn=3u wp=1.5u
xen2 0 vddp vddp wl_en_n2 vddp 0 anicol_nand3 wn=3u wp=1.5u
xen3 0 vddp vddp wl_en_n3 vddp 0 anicol_nand3 wn=3u wp=1.5u

xdec row_lo0 row_lo1 row_lo2 row_lo3 row_hi0 row_hi1 row_hi2 row_hi3 wl_en_n0 wl_en_n1 wl_en_n2 wl_en_n3 wl_clamp
+ wl0_0 wl0_1 wl0_2 wl0_3 wl1_0 wl1_1 wl1_2 wl1_3 wl2_0 wl2_1 wl2_2 wl2_3 wl3_0 wl3_1 wl3_2 wl3_3
+ wl4_0 wl4_1 wl4_2 wl4_3 wl5_0 wl5_1 wl5_2 wl5_3 wl6_0 wl6_1 wl6_2 wl6_3 wl7_0 wl7_1 wl7_2 wl7_3
+ wl8_0 wl8_1 wl8_2 wl8_3 wl9_0 wl9_1 wl9_2 wl9_3 wl10_0 wl10_1 wl10_2 wl10_3 wl11_0 wl11_1 wl11_2 wl11_3
+ wl12_0 wl12_1 wl12_2 wl12_3 wl13_0 wl13_1 wl13_2 wl13_3 wl14_0 wl14_1 wl14_2 wl14_3 wl15_0 wl15_1 wl15_2 wl15_3
+ vddp vdd 0 anicol_rowdec

* the selected word, the word that was selected before the address changed, and the selected row's
* next word; every other local wordline carries the access gates of its four cells (estimate)
xword0 wl0_0 vcl vcl vdd 0 word
xword16 wl4_0 vcl vcl vdd 0 word
xword1 wl0_1 vcl vcl vdd 0 word
cgates0_2 wl0_2 0 3f
cgates0_3 wl0_3 0 3f
cgates1_0 wl1_0 0 3f
cgates1_1 wl1_1 0 3f
cgates1_2 wl1_2 0 3f
cgates1_3 wl1_3 0 3f
cgates2_0 wl2_0 0 3f
cgates2_1 wl2_1 0 3f
cgates2_2 wl2_2 0 3f
cgates2_3 wl2_3 0 3f
cgates3_0 wl3_0 0 3f
cgates3_1 wl3_1 0 3f
cgates3_2 wl3_2 0 3f
cgates3_3 wl3_3 0 3f
cgates4_1 wl4_1 0 3f
cgates4_2 wl4_2 0 3f
cgates4_3 wl4_3 0 3f
cgates5_0 wl5_0 0 3f
cgates5_1 wl5_1 0 3f
cgates5_2 wl5_2 0 3f
cgates5_3 wl5_3 0 3f
cgates6_0 wl6_0 0 3f
cgates6_1 wl6_1 0 3f
cgates6_2 wl6_2 0 3f
cgates6_3 wl6_3 0 3f
cgates7_0 wl7_0 0 3f
cgates7_1 wl7_1 0 3f
cgates7_2 wl7_2 0 3f
cgates7_3 wl7_3 0 3f
cgates8_0 wl8_0 0 3f
cgates8_1 wl8_1 0 3f
cgates8_2 wl8_2 0 3f
cgates8_3 wl8_3 0 3f
cgates9_0 wl9_0 0 3f
cgates9_1 wl9_1 0 3f
cgates9_2 wl9_2 0 3f
cgates9_3 wl9_3 0 3f
cgates10_0 wl10_0 0 3f
cgates10_1 wl10_1 0 3f
cgates10_2 wl10_2 0 3f
cgates10_3 wl10_3 0 3f
cgates11_0 wl11_0 0 3f
cgates11_1 wl11_1 0 3f
cgates11_2 wl11_2 0 3f
cgates11_3 wl11_3 0 3f
cgates12_0 wl12_0 0 3f
cgates12_1 wl12_1 0 3f
cgates12_2 wl12_2 0 3f
cgates12_3 wl12_3 0 3f
cgates13_0 wl13_0 0 3f
cgates13_1 wl13_1 0 3f
cgates13_2 wl13_2 0 3f
cgates13_3 wl13_3 0 3f
cgates14_0 wl14_0 0 3f
cgates14_1 wl14_1 0 3f
cgates14_2 wl14_2 0 3f
cgates14_3 wl14_3 0 3f
cgates15_0 wl15_0 0 3f
cgates15_1 wl15_1 0 3f
cgates15_2 wl15_2 0 3f
cgates15_3 wl15_3 0 3f

* figures
.meas tran row_decode_delay trig v(row_hi0) val='0.5*vdd' rise=1 targ v(xdec.wl_n0) val='0.5*vdd' fall=1
.meas tran row_release_delay trig v(row_hi1) val='0.5*vdd' fall=1 targ v(xdec.wl_n4) val='0.5*vdd' rise=1
.meas tran wl_rise_delay trig v(wl_en_n0) val='0.5*vdd' fall=1 targ v(wl0_0) val='0.5*vdd' rise=1
.meas tran wl_fall_delay trig v(wl_en_n0) val='0.5*vdd' rise=1 targ v(wl0_0) val='0.5*vdd' fall=1
.meas tran wl_rise_time trig v(wl0_0) val='0.1*vdd' rise=1 targ v(wl0_0) val='0.9*vdd' rise=1
.meas tran wl_unsel_max max v(wl4_0) from=0.5n to=3.5n
.meas tran wl_other_max max v(wl0_1) from=0.5n to=3.5n

.control
set num_threads=1
save row_hi0 row_hi1 wl_en_n0 wl0_0 wl4_0 wl0_1 xdec.wl_n0 xdec.wl_n4
tran 2p 3.5n
.endc
.end
