Anicol access control with the row decoder: output edges for a read, a write and a calibration compare, and the idle cycle
.lib cornerMOSlv.lib mos_tt
.include ../../spice/anicol_inv.sp
.include ../../spice/anicol_nand2.sp
.include ../../spice/anicol_nand3.sp
.include ../../spice/anicol_nor2.sp
.include ../../spice/anicol_cell.sp
.include ../../spice/anicol_dff.sp
.include ../../spice/anicol_delay.sp
.include ../../spice/anicol_control.sp
.include ../../spice/anicol_lwl.sp
.include ../../spice/anicol_rowdec.sp

.param vdd=1.2
.options method=trap reltol=5e-4 abstol=1e-10 vntol=1e-5

* supply
vvddp vddp_src 0 {vdd}
rvddp vddp_src VDDP 1
vss VSS 0 0

* 100 MHz clock, rising edges at 10, 20, 30 ns and so on
vclk clk_src 0 pulse(0 {vdd} 9.95n 100p 100p 4.9n 10n)
rclk clk_src CLK 1k

* Inputs change at the falling edges. Reads of word 5 at 10 and 20 ns, the second on a row that
* stays selected, which is the local driver's slow case, then a write at 30, a compare at 40,
* idle at 50, at 60 an access requested while RST_S is high, idle at 70 and 80 with the flops still
* holding that request, and a read of word 5 at 100. RST_S falls just after the edge at 70 ns, as the
* synchroniser releases it.
vcs cs_src 0 pwl(0 0 5n 0 5.1n {vdd} 35n {vdd} 35.1n 0 55n 0 55.1n {vdd} 65n {vdd} 65.1n 0
+ 95n 0 95.1n {vdd})
rcs cs_src CS 1k
vwe we_src 0 pwl(0 0 25n 0 25.1n {vdd} 35n {vdd} 35.1n 0)
rwe we_src WE 1k
va0 a0_src 0 pwl(0 0 5n 0 5.1n {vdd} 25n {vdd} 25.1n 0 95n 0 95.1n {vdd})
ra0 a0_src A0 1k
va1 a1_src 0 pwl(0 0 25n 0 25.1n {vdd} 35n {vdd} 35.1n 0)
ra1 a1_src A1 1k
va2 a2_src 0 pwl(0 0 5n 0 5.1n {vdd} 25n {vdd} 25.1n 0 95n 0 95.1n {vdd})
ra2 a2_src A2 1k
vd0 d0_src 0 pwl(0 0 25n 0 25.1n {vdd} 35n {vdd} 35.1n 0)
rd0 d0_src D0 1k
vd2 d2_src 0 pwl(0 0 25n 0 25.1n {vdd} 35n {vdd} 35.1n 0)
rd2 d2_src D2 1k
vcal cal_src 0 pwl(0 0 35n 0 35.1n {vdd} 45n {vdd} 45.1n 0)
rcal cal_src CAL 1k
vrcell1 rcell1_src 0 pwl(0 0 35n 0 35.1n {vdd} 45n {vdd} 45.1n 0)
rrcell1 rcell1_src RCELL1 1k
vrst_s rst_s_src 0 pwl(0 0 55n 0 55.1n {vdd} 70.1n {vdd} 70.2n 0)
rrst_s rst_s_src RST_S 1k
vdone done_src 0 pwl(0 {vdd} 35n {vdd} 35.1n 0 45n 0 45.1n {vdd})
rdone done_src DONE 1k
ra3 A3 VSS 1k
ra4 A4 VSS 1k
ra5 A5 VSS 1k
rd1 D1 VSS 1k
rd3 D3 VSS 1k
rrcell0 RCELL0 VSS 1k

xdut CLK CS WE A0 A1 A2 A3 A4 A5 D0 D1 D2 D3 DONE CAL RCELL0 RCELL1 RST_S
+ ROW_LO0 ROW_LO1 ROW_LO2 ROW_LO3 ROW_HI0 ROW_HI1 ROW_HI2 ROW_HI3 CSEL0 CSEL1 CSEL2 CSEL3 CSEL_N0 CSEL_N1 CSEL_N2 CSEL_N3 RSEL RSEL_N
+ RWL1_0 RWL1_1 RWL1_2 RWL1_3 RWL0 WD0 WD1 WD2 WD3 REN REN_N WL_EN_N0 WL_EN_N1 WL_EN_N2 WL_EN_N3
+ SAE WDEN EQ_N RESTORE VCL_EN CALLEG VDDP VSS anicol_control

* row decoder and local drivers, clamps released
xrowdec ROW_LO0 ROW_LO1 ROW_LO2 ROW_LO3 ROW_HI0 ROW_HI1 ROW_HI2 ROW_HI3
+ WL_EN_N0 WL_EN_N1 WL_EN_N2 WL_EN_N3 VSS
+ WL0_0 WL0_1 WL0_2 WL0_3 WL1_0 WL1_1 WL1_2 WL1_3 WL2_0 WL2_1 WL2_2 WL2_3 WL3_0 WL3_1 WL3_2 WL3_3
+ WL4_0 WL4_1 WL4_2 WL4_3 WL5_0 WL5_1 WL5_2 WL5_3 WL6_0 WL6_1 WL6_2 WL6_3 WL7_0 WL7_1 WL7_2 WL7_3
+ WL8_0 WL8_1 WL8_2 WL8_3 WL9_0 WL9_1 WL9_2 WL9_3 WL10_0 WL10_1 WL10_2 WL10_3 WL11_0 WL11_1 WL11_2 WL11_3
+ WL12_0 WL12_1 WL12_2 WL12_3 WL13_0 WL13_1 WL13_2 WL13_3 WL14_0 WL14_1 WL14_2 WL14_3 WL15_0 WL15_1 WL15_2 WL15_3
+ VDDP VDDP VSS anicol_rowdec

* loads of the four slices
* The column selects drive the real mux and restore gates of four slices, with every line held
* near the clamp level. REN_N carries the conveyors' drain switches and load headers.
.include ../../spice/anicol_colmux.sp
.include ../../spice/anicol_restore.sp
vline line 0 {vdd*0.6}
xmux0 line line line line line line line line line line line CSEL0 CSEL1 CSEL2 CSEL3
+ CSEL_N0 CSEL_N1 CSEL_N2 CSEL_N3 RSEL RSEL_N VDDP VSS anicol_colmux
xmux1 line line line line line line line line line line line CSEL0 CSEL1 CSEL2 CSEL3
+ CSEL_N0 CSEL_N1 CSEL_N2 CSEL_N3 RSEL RSEL_N VDDP VSS anicol_colmux
xmux2 line line line line line line line line line line line CSEL0 CSEL1 CSEL2 CSEL3
+ CSEL_N0 CSEL_N1 CSEL_N2 CSEL_N3 RSEL RSEL_N VDDP VSS anicol_colmux
xmux3 line line line line line line line line line line line CSEL0 CSEL1 CSEL2 CSEL3
+ CSEL_N0 CSEL_N1 CSEL_N2 CSEL_N3 RSEL RSEL_N VDDP VSS anicol_colmux
xrestore0 line line line line line line line line line line line line line line
+ CSEL0 CSEL1 CSEL2 CSEL3 CSEL_N0 CSEL_N1 CSEL_N2 CSEL_N3 RSEL RSEL_N RESTORE EQ_N VDDP VSS
+ anicol_restore
xrestore1 line line line line line line line line line line line line line line
+ CSEL0 CSEL1 CSEL2 CSEL3 CSEL_N0 CSEL_N1 CSEL_N2 CSEL_N3 RSEL RSEL_N RESTORE EQ_N VDDP VSS
+ anicol_restore
xrestore2 line line line line line line line line line line line line line line
+ CSEL0 CSEL1 CSEL2 CSEL3 CSEL_N0 CSEL_N1 CSEL_N2 CSEL_N3 RSEL RSEL_N RESTORE EQ_N VDDP VSS
+ anicol_restore
xrestore3 line line line line line line line line line line line line line line
+ CSEL0 CSEL1 CSEL2 CSEL3 CSEL_N0 CSEL_N1 CSEL_N2 CSEL_N3 RSEL RSEL_N RESTORE EQ_N VDDP VSS
+ anicol_restore

* The two local wordlines that open carry their four cells, one a slice, on lines at the clamp
* level. Every other local wordline carries the access gates of its four cells (estimate).
xword5_0 line line WL1_1 VDD VSS anicol_cell
xword5_1 line line WL1_1 VDD VSS anicol_cell
xword5_2 line line WL1_1 VDD VSS anicol_cell
xword5_3 line line WL1_1 VDD VSS anicol_cell
xword2_0 line line WL0_2 VDD VSS anicol_cell
xword2_1 line line WL0_2 VDD VSS anicol_cell
xword2_2 line line WL0_2 VDD VSS anicol_cell
xword2_3 line line WL0_2 VDD VSS anicol_cell
vvdd_cells VDD 0 {vdd}
cgates0_0 WL0_0 0 3f
cgates0_1 WL0_1 0 3f
cgates0_3 WL0_3 0 3f
cgates1_0 WL1_0 0 3f
cgates1_2 WL1_2 0 3f
cgates1_3 WL1_3 0 3f
cgates2_0 WL2_0 0 3f
cgates2_1 WL2_1 0 3f
cgates2_2 WL2_2 0 3f
cgates2_3 WL2_3 0 3f
cgates3_0 WL3_0 0 3f
cgates3_1 WL3_1 0 3f
cgates3_2 WL3_2 0 3f
cgates3_3 WL3_3 0 3f
cgates4_0 WL4_0 0 3f
cgates4_1 WL4_1 0 3f
cgates4_2 WL4_2 0 3f
cgates4_3 WL4_3 0 3f
cgates5_0 WL5_0 0 3f
cgates5_1 WL5_1 0 3f
cgates5_2 WL5_2 0 3f
cgates5_3 WL5_3 0 3f
cgates6_0 WL6_0 0 3f
cgates6_1 WL6_1 0 3f
cgates6_2 WL6_2 0 3f
cgates6_3 WL6_3 0 3f
cgates7_0 WL7_0 0 3f
cgates7_1 WL7_1 0 3f
cgates7_2 WL7_2 0 3f
cgates7_3 WL7_3 0 3f
cgates8_0 WL8_0 0 3f
cgates8_1 WL8_1 0 3f
cgates8_2 WL8_2 0 3f
cgates8_3 WL8_3 0 3f
cgates9_0 WL9_0 0 3f
cgates9_1 WL9_1 0 3f
cgates9_2 WL9_2 0 3f
cgates9_3 WL9_3 0 3f
cgates10_0 WL10_0 0 3f
cgates10_1 WL10_1 0 3f
cgates10_2 WL10_2 0 3f
cgates10_3 WL10_3 0 3f
cgates11_0 WL11_0 0 3f
cgates11_1 WL11_1 0 3f
cgates11_2 WL11_2 0 3f
cgates11_3 WL11_3 0 3f
cgates12_0 WL12_0 0 3f
cgates12_1 WL12_1 0 3f
cgates12_2 WL12_2 0 3f
cgates12_3 WL12_3 0 3f
cgates13_0 WL13_0 0 3f
cgates13_1 WL13_1 0 3f
cgates13_2 WL13_2 0 3f
cgates13_3 WL13_3 0 3f
cgates14_0 WL14_0 0 3f
cgates14_1 WL14_1 0 3f
cgates14_2 WL14_2 0 3f
cgates14_3 WL14_3 0 3f
cgates15_0 WL15_0 0 3f
cgates15_1 WL15_1 0 3f
cgates15_2 WL15_2 0 3f
cgates15_3 WL15_3 0 3f
cren_n REN_N 0 320f
* REN: four preamplifier tails, OUT holds and DL dummies, and the DAC core, about 12 um2 of gate
cren REN 0 200f
csae SAE 0 50f
cwden WDEN 0 50f
cvcl_en VCL_EN 0 50f
crsel RSEL 0 200f
crsel_n RSEL_N 0 40f
crwl1_0 RWL1_0 0 50f
crwl1_1 RWL1_1 0 50f
crwl1_2 RWL1_2 0 50f
crwl1_3 RWL1_3 0 50f
crwl0 RWL0 0 50f
ccalleg CALLEG 0 50f
crow_lo0 ROW_LO0 0 20f
crow_lo1 ROW_LO1 0 20f
crow_lo2 ROW_LO2 0 20f
crow_lo3 ROW_LO3 0 20f
crow_hi0 ROW_HI0 0 20f
crow_hi1 ROW_HI1 0 20f
crow_hi2 ROW_HI2 0 20f
crow_hi3 ROW_HI3 0 20f
cwd0 WD0 0 50f
cwd1 WD1 0 50f
cwd2 WD2 0 50f
cwd3 WD3 0 50f

* read of word 5 at 20 ns (column 1, row 1)
.meas tran read_csel1_rise_at when v(CSEL1)={vdd/2} rise=1 td=20n
.meas tran read_csel1_rise param='(read_csel1_rise_at - 20n) * 1e9'
.meas tran read_csel1_fall_at when v(CSEL1)={vdd/2} fall=1 td=20n
.meas tran read_csel1_fall param='(read_csel1_fall_at - 20n) * 1e9'
.meas tran read_csel_n1_fall_at when v(CSEL_N1)={vdd/2} fall=1 td=20n
.meas tran read_csel_n1_fall param='(read_csel_n1_fall_at - 20n) * 1e9'
.meas tran read_csel_n1_rise_at when v(CSEL_N1)={vdd/2} rise=1 td=20n
.meas tran read_csel_n1_rise param='(read_csel_n1_rise_at - 20n) * 1e9'
.meas tran read_ren_rise_at when v(REN)={vdd/2} rise=1 td=20n
.meas tran read_ren_rise param='(read_ren_rise_at - 20n) * 1e9'
.meas tran read_ren_fall_at when v(REN)={vdd/2} fall=1 td=20n
.meas tran read_ren_fall param='(read_ren_fall_at - 20n) * 1e9'
.meas tran read_ren_n_fall_at when v(REN_N)={vdd/2} fall=1 td=20n
.meas tran read_ren_n_fall param='(read_ren_n_fall_at - 20n) * 1e9'
.meas tran read_ren_n_rise_at when v(REN_N)={vdd/2} rise=1 td=20n
.meas tran read_ren_n_rise param='(read_ren_n_rise_at - 20n) * 1e9'
.meas tran read_wl_en_n1_fall_at when v(WL_EN_N1)={vdd/2} fall=1 td=20n
.meas tran read_wl_en_n1_fall param='(read_wl_en_n1_fall_at - 20n) * 1e9'
.meas tran read_wl_en_n1_rise_at when v(WL_EN_N1)={vdd/2} rise=1 td=20n
.meas tran read_wl_en_n1_rise param='(read_wl_en_n1_rise_at - 20n) * 1e9'
.meas tran read_sae_rise_at when v(SAE)={vdd/2} rise=1 td=20n
.meas tran read_sae_rise param='(read_sae_rise_at - 20n) * 1e9'
.meas tran read_sae_fall_at when v(SAE)={vdd/2} fall=1 td=20n
.meas tran read_sae_fall param='(read_sae_fall_at - 20n) * 1e9'
.meas tran read_restore_fall_at when v(RESTORE)={vdd/2} fall=1 td=20n
.meas tran read_restore_fall param='(read_restore_fall_at - 20n) * 1e9'
.meas tran read_restore_rise_at when v(RESTORE)={vdd/2} rise=1 td=20n
.meas tran read_restore_rise param='(read_restore_rise_at - 20n) * 1e9'
.meas tran read_vcl_en_rise_at when v(VCL_EN)={vdd/2} rise=1 td=20n
.meas tran read_vcl_en_rise param='(read_vcl_en_rise_at - 20n) * 1e9'
.meas tran read_vcl_en_fall_at when v(VCL_EN)={vdd/2} fall=1 td=20n
.meas tran read_vcl_en_fall param='(read_vcl_en_fall_at - 20n) * 1e9'
.meas tran read_wl1_rise_at when v(WL1_1)={vdd/2} rise=1 td=20n
.meas tran read_wl1_fall_at when v(WL1_1)={vdd/2} fall=1 td=20n
.meas tran clk_to_wl_ns param='(read_wl1_rise_at - 20n) * 1e9'
.meas tran wl_to_sae_ns param='(read_sae_rise_at - read_wl1_rise_at) * 1e9'
.meas tran wl_after_sae_ns param='(read_wl1_fall_at - read_sae_rise_at) * 1e9'
.meas tran csel_skew_rise_ps param='(read_csel_n1_fall_at - read_csel1_rise_at) * 1e12'
.meas tran csel_skew_fall_ps param='(read_csel_n1_rise_at - read_csel1_fall_at) * 1e12'
* the same row's other columns and the same column's other rows stay closed
.meas tran read_wl1_0_max max v(WL1_0) from=20n to=29.9n
.meas tran read_wl1_2_max max v(WL1_2) from=20n to=29.9n
.meas tran read_wl0_1_max max v(WL0_1) from=20n to=29.9n
.meas tran read_wl5_1_max max v(WL5_1) from=20n to=29.9n
.meas tran read_wden_max max v(WDEN) from=20n to=29.9n
.meas tran read_rsel_max max v(RSEL) from=20n to=29.9n
.meas tran read_rwl0_max max v(RWL0) from=20n to=29.9n
.meas tran read_csel0_max max v(CSEL0) from=20n to=29.9n

* write of 0101 to word 2 at 30 ns (column 2)
.meas tran write_csel2_rise_at when v(CSEL2)={vdd/2} rise=1 td=30n
.meas tran write_csel2_rise param='(write_csel2_rise_at - 30n) * 1e9'
.meas tran write_csel2_fall_at when v(CSEL2)={vdd/2} fall=1 td=30n
.meas tran write_csel2_fall param='(write_csel2_fall_at - 30n) * 1e9'
.meas tran write_csel_n2_fall_at when v(CSEL_N2)={vdd/2} fall=1 td=30n
.meas tran write_csel_n2_fall param='(write_csel_n2_fall_at - 30n) * 1e9'
.meas tran write_csel_n2_rise_at when v(CSEL_N2)={vdd/2} rise=1 td=30n
.meas tran write_csel_n2_rise param='(write_csel_n2_rise_at - 30n) * 1e9'
.meas tran write_wl_en_n2_fall_at when v(WL_EN_N2)={vdd/2} fall=1 td=30n
.meas tran write_wl_en_n2_fall param='(write_wl_en_n2_fall_at - 30n) * 1e9'
.meas tran write_wl_en_n2_rise_at when v(WL_EN_N2)={vdd/2} rise=1 td=30n
.meas tran write_wl_en_n2_rise param='(write_wl_en_n2_rise_at - 30n) * 1e9'
.meas tran write_wl0_rise_at when v(WL0_2)={vdd/2} rise=1 td=30n
.meas tran write_clk_to_wl_ns param='(write_wl0_rise_at - 30n) * 1e9'
.meas tran write_wl1_2_max max v(WL1_2) from=30n to=39.9n
.meas tran write_wl0_1_max max v(WL0_1) from=30n to=39.9n
.meas tran write_wden_rise_at when v(WDEN)={vdd/2} rise=1 td=30n
.meas tran write_wden_rise param='(write_wden_rise_at - 30n) * 1e9'
.meas tran write_wden_fall_at when v(WDEN)={vdd/2} fall=1 td=30n
.meas tran write_wden_fall param='(write_wden_fall_at - 30n) * 1e9'
.meas tran write_eq_n_fall_at when v(EQ_N)={vdd/2} fall=1 td=30n
.meas tran write_eq_n_fall param='(write_eq_n_fall_at - 30n) * 1e9'
.meas tran write_eq_n_rise_at when v(EQ_N)={vdd/2} rise=1 td=30n
.meas tran write_eq_n_rise param='(write_eq_n_rise_at - 30n) * 1e9'
.meas tran write_restore_fall_at when v(RESTORE)={vdd/2} fall=1 td=30n
.meas tran write_restore_fall param='(write_restore_fall_at - 30n) * 1e9'
.meas tran write_restore_rise_at when v(RESTORE)={vdd/2} rise=1 td=30n
.meas tran write_restore_rise param='(write_restore_rise_at - 30n) * 1e9'
.meas tran write_wl0_fall_at when v(WL0_2)={vdd/2} fall=1 td=30n
.meas tran write_csel2_low_at when v(CSEL2)={vdd/10} fall=1 td=30n
.meas tran write_wl_to_csel_ns param='(write_csel2_fall_at - write_wl0_fall_at) * 1e9'
.meas tran write_csel_to_wden_ns param='(write_wden_fall_at - write_csel2_low_at) * 1e9'
.meas tran write_wden_to_eq_n_ps param='(write_eq_n_fall_at - write_wden_fall_at) * 1e12'
.meas tran write_wden_low_at when v(WDEN)={vdd/10} fall=1 td=30n
.meas tran write_eq_n_start_at when v(EQ_N)={vdd*0.9} fall=1 td=30n
.meas tran write_wden_low_to_eq_n_ps param='(write_eq_n_start_at - write_wden_low_at) * 1e12'
.meas tran write_eq_n_width_ns param='(write_eq_n_rise_at - write_eq_n_fall_at) * 1e9'
.meas tran write_ren_max max v(REN) from=30n to=39.9n
.meas tran write_sae_max max v(SAE) from=30n to=39.9n
.meas tran write_csel1_max max v(CSEL1) from=30n to=39.9n
.meas tran read_row_lo1 find v(ROW_LO1) at=25n
.meas tran write_row_lo0 find v(ROW_LO0) at=35n
.meas tran write_wd0 find v(WD0) at=32n
.meas tran write_wd1 find v(WD1) at=32n

* calibration compare with RCELL = 2 at 40 ns, CS blocked by DONE low
.meas tran compare_rsel_rise_at when v(RSEL)={vdd/2} rise=1 td=40n
.meas tran compare_rsel_rise param='(compare_rsel_rise_at - 40n) * 1e9'
.meas tran compare_rsel_fall_at when v(RSEL)={vdd/2} fall=1 td=40n
.meas tran compare_rsel_fall param='(compare_rsel_fall_at - 40n) * 1e9'
.meas tran compare_rsel_n_fall_at when v(RSEL_N)={vdd/2} fall=1 td=40n
.meas tran compare_rsel_n_fall param='(compare_rsel_n_fall_at - 40n) * 1e9'
.meas tran compare_rsel_n_rise_at when v(RSEL_N)={vdd/2} rise=1 td=40n
.meas tran compare_rsel_n_rise param='(compare_rsel_n_rise_at - 40n) * 1e9'
.meas tran compare_ren_rise_at when v(REN)={vdd/2} rise=1 td=40n
.meas tran compare_ren_rise param='(compare_ren_rise_at - 40n) * 1e9'
.meas tran compare_ren_fall_at when v(REN)={vdd/2} fall=1 td=40n
.meas tran compare_ren_fall param='(compare_ren_fall_at - 40n) * 1e9'
.meas tran compare_ren_n_fall_at when v(REN_N)={vdd/2} fall=1 td=40n
.meas tran compare_ren_n_fall param='(compare_ren_n_fall_at - 40n) * 1e9'
.meas tran compare_ren_n_rise_at when v(REN_N)={vdd/2} rise=1 td=40n
.meas tran compare_ren_n_rise param='(compare_ren_n_rise_at - 40n) * 1e9'
.meas tran compare_rwl1_2_rise_at when v(RWL1_2)={vdd/2} rise=1 td=40n
.meas tran compare_rwl1_2_rise param='(compare_rwl1_2_rise_at - 40n) * 1e9'
.meas tran compare_rwl1_2_fall_at when v(RWL1_2)={vdd/2} fall=1 td=40n
.meas tran compare_rwl1_2_fall param='(compare_rwl1_2_fall_at - 40n) * 1e9'
.meas tran compare_rwl0_rise_at when v(RWL0)={vdd/2} rise=1 td=40n
.meas tran compare_rwl0_rise param='(compare_rwl0_rise_at - 40n) * 1e9'
.meas tran compare_rwl0_fall_at when v(RWL0)={vdd/2} fall=1 td=40n
.meas tran compare_rwl0_fall param='(compare_rwl0_fall_at - 40n) * 1e9'
.meas tran compare_sae_rise_at when v(SAE)={vdd/2} rise=1 td=40n
.meas tran compare_sae_rise param='(compare_sae_rise_at - 40n) * 1e9'
* SAE stays high after the compare, since no access follows to reset it
.meas tran compare_sae_held find v(SAE) at=49n
.meas tran compare_restore_fall_at when v(RESTORE)={vdd/2} fall=1 td=40n
.meas tran compare_restore_fall param='(compare_restore_fall_at - 40n) * 1e9'
.meas tran compare_restore_rise_at when v(RESTORE)={vdd/2} rise=1 td=40n
.meas tran compare_restore_rise param='(compare_restore_rise_at - 40n) * 1e9'
.meas tran compare_calleg_rise_at when v(CALLEG)={vdd/2} rise=1 td=40n
.meas tran compare_calleg_rise param='(compare_calleg_rise_at - 40n) * 1e9'
.meas tran compare_calleg_fall_at when v(CALLEG)={vdd/2} fall=1 td=40n
.meas tran compare_calleg_fall param='(compare_calleg_fall_at - 40n) * 1e9'
.meas tran compare_wl_en_n0_min min v(WL_EN_N0) from=40n to=49.9n
.meas tran compare_wl_en_n1_min min v(WL_EN_N1) from=40n to=49.9n
.meas tran compare_wl_en_n2_min min v(WL_EN_N2) from=40n to=49.9n
.meas tran compare_wl_en_n3_min min v(WL_EN_N3) from=40n to=49.9n
.meas tran compare_csel0_max max v(CSEL0) from=40n to=49.9n
.meas tran compare_csel1_max max v(CSEL1) from=40n to=49.9n
.meas tran compare_csel2_max max v(CSEL2) from=40n to=49.9n
.meas tran compare_csel3_max max v(CSEL3) from=40n to=49.9n
.meas tran compare_rwl1_0_max max v(RWL1_0) from=40n to=49.9n
.meas tran compare_wden_max max v(WDEN) from=40n to=49.9n

* RST_S high at 60 ns holds the control idle with CS and DONE high
.meas tran reset_ren_max max v(REN) from=60n to=69.9n
.meas tran reset_wl_en_n0_min min v(WL_EN_N0) from=60n to=69.9n
.meas tran reset_wl_en_n1_min min v(WL_EN_N1) from=60n to=69.9n
.meas tran reset_wl_en_n2_min min v(WL_EN_N2) from=60n to=69.9n
.meas tran reset_wl_en_n3_min min v(WL_EN_N3) from=60n to=69.9n
.meas tran reset_wden_max max v(WDEN) from=60n to=69.9n
.meas tran reset_sae_max max v(SAE) from=60n to=69.9n

* Idle from 70 ns: the flops still hold the access requested in reset, which must not start. The
* idle cycle's energy is the supply charge from 80 to 90 ns times VDD, and the read cycle's from
* 100 to 110 ns, a read after idle cycles whose flops last took row 0 and column 0.
.meas tran idle_ren_max max v(REN) from=70n to=99.9n
.meas tran idle_wden_max max v(WDEN) from=70n to=99.9n
.meas tran idle_restore_min min v(RESTORE) from=70n to=99.9n
.meas tran idle_csel0_max max v(CSEL0) from=70n to=99.9n
.meas tran idle_wl_en_n0_min min v(WL_EN_N0) from=70n to=99.9n
.meas tran idle_charge integ i(vvddp) from=80n to=90n
.meas tran idle_cycle_pj param='-idle_charge * vdd * 1e12'
.meas tran read_charge integ i(vvddp) from=100n to=110n
.meas tran read_cycle_pj param='-read_charge * vdd * 1e12'
.meas tran late_wl1_rise_at when v(WL1_1)={vdd/2} rise=1 td=100n
.meas tran late_clk_to_wl_ns param='(late_wl1_rise_at - 100n) * 1e9'

.control
set num_threads=1
tran 10p 110n 0 50p
rusage all
quit
.endc
.end
