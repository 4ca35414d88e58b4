Anicol access control with the row decoder: output edges for a read, a write and a calibration compare
.lib cornerMOSlv.lib mos_tt
.include ../../spice/anicol_inv.sp
.include ../../spice/anicol_nand2.sp
.include ../../spice/anicol_nand3.sp
.include ../../spice/anicol_nor2.sp
.include ../../spice/anicol_dff.sp
.include ../../spice/anicol_delay.sp
.include ../../spice/anicol_control.sp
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

* Inputs change at the falling edges. Idle at 10 ns, read at 20, write at 30, compare at 40,
* idle at 50, and at 60 an access requested while RST_S is high.
vcs cs_src 0 pwl(0 0 15n 0 15.1n {vdd} 35n {vdd} 35.1n 0 55n 0 55.1n {vdd})
rcs cs_src CS 1k
vwe we_src 0 pwl(0 0 25n 0 25.1n {vdd} 35n {vdd} 35.1n 0)
rwe we_src WE 1k
va0 a0_src 0 pwl(0 0 15n 0 15.1n {vdd} 25n {vdd} 25.1n 0)
ra0 a0_src A0 1k
va1 a1_src 0 pwl(0 0 25n 0 25.1n {vdd} 35n {vdd} 35.1n 0)
ra1 a1_src A1 1k
va2 a2_src 0 pwl(0 0 15n 0 15.1n {vdd} 25n {vdd} 25.1n 0)
ra2 a2_src A2 1k
vd0 d0_src 0 pwl(0 0 25n 0 25.1n {vdd} 35n {vdd} 35.1n 0)
rd0 d0_src D0 1k
vd2 d2_src 0 pwl(0 0 25n 0 25.1n {vdd} 35n {vdd} 35.1n 0)
rd2 d2_src D2 1k
vcal cal_src 0 pwl(0 0 35n 0 35.1n {vdd} 45n {vdd} 45.1n 0)
rcal cal_src CAL 1k
vrcell1 rcell1_src 0 pwl(0 0 35n 0 35.1n {vdd} 45n {vdd} 45.1n 0)
rrcell1 rcell1_src RCELL1 1k
vrst_s rst_s_src 0 pwl(0 0 55n 0 55.1n {vdd})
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
+ RA0 RA1 RA2 RA3 CSEL0 CSEL1 CSEL2 CSEL3 CSEL_N0 CSEL_N1 CSEL_N2 CSEL_N3 RSEL RSEL_N
+ RWL1_0 RWL1_1 RWL1_2 RWL1_3 RWL0 WD0 WD1 WD2 WD3 REN REN_N WL_EN SAE WDEN EQ_N RESTORE VCL_EN
+ CALLEG CALRUN VDDP VSS anicol_control

* row decoder, clamps released
xrowdec RA0 RA1 RA2 RA3 WL_EN VSS WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12
+ WL13 WL14 WL15 VDDP VDDP VSS anicol_rowdec

* loads of the four slices
* The column selects drive the real mux and restore gates of four slices, with every line held
* near the clamp level. The hold cells' CSEL_N gates are left out. REN_N carries the conveyors'
* drain switches and load headers.
.include ../../spice/anicol_colmux.sp
.include ../../spice/anicol_restore.sp
vline line 0 {vdd*0.6}
xmux0 line line line line line line line line line line line CSEL0 CSEL1 CSEL2 CSEL3
+ CSEL_N0 CSEL_N1 CSEL_N2 CSEL_N3 RSEL RSEL_N VDDP VSS anicol_colmux m=4
xrestore0 line line line line line line line line line line line line line line
+ CSEL0 CSEL1 CSEL2 CSEL3 CSEL_N0 CSEL_N1 CSEL_N2 CSEL_N3 RSEL RSEL_N RESTORE EQ_N VDDP VSS
+ anicol_restore m=4
cren_n REN_N 0 320f
cwl1 WL1 0 30f
cwl0 WL0 0 30f
cren REN 0 50f
cwl_en WL_EN 0 50f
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
cra0 RA0 0 20f
cra1 RA1 0 20f
cra2 RA2 0 20f
cra3 RA3 0 20f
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
.meas tran read_wl_en_rise_at when v(WL_EN)={vdd/2} rise=1 td=20n
.meas tran read_wl_en_rise param='(read_wl_en_rise_at - 20n) * 1e9'
.meas tran read_wl_en_fall_at when v(WL_EN)={vdd/2} fall=1 td=20n
.meas tran read_wl_en_fall param='(read_wl_en_fall_at - 20n) * 1e9'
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
.meas tran read_wl1_rise_at when v(WL1)={vdd/2} rise=1 td=20n
.meas tran read_wl1_fall_at when v(WL1)={vdd/2} fall=1 td=20n
.meas tran clk_to_wl_ns param='(read_wl1_rise_at - 20n) * 1e9'
.meas tran wl_to_sae_ns param='(read_sae_rise_at - read_wl1_rise_at) * 1e9'
.meas tran wl_after_sae_ns param='(read_wl1_fall_at - read_sae_rise_at) * 1e9'
.meas tran csel_skew_rise_ps param='(read_csel_n1_fall_at - read_csel1_rise_at) * 1e12'
.meas tran csel_skew_fall_ps param='(read_csel_n1_rise_at - read_csel1_fall_at) * 1e12'
.meas tran read_wl2_max max v(WL2) from=20n to=29.9n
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
.meas tran write_wl_en_rise_at when v(WL_EN)={vdd/2} rise=1 td=30n
.meas tran write_wl_en_rise param='(write_wl_en_rise_at - 30n) * 1e9'
.meas tran write_wl_en_fall_at when v(WL_EN)={vdd/2} fall=1 td=30n
.meas tran write_wl_en_fall param='(write_wl_en_fall_at - 30n) * 1e9'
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
.meas tran write_wl0_fall_at when v(WL0)={vdd/2} fall=1 td=30n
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
.meas tran read_ra0 find v(RA0) at=25n
.meas tran write_ra0 find v(RA0) at=35n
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
.meas tran compare_wl_en_max max v(WL_EN) from=40n to=49.9n
.meas tran compare_csel0_max max v(CSEL0) from=40n to=49.9n
.meas tran compare_csel1_max max v(CSEL1) from=40n to=49.9n
.meas tran compare_csel2_max max v(CSEL2) from=40n to=49.9n
.meas tran compare_csel3_max max v(CSEL3) from=40n to=49.9n
.meas tran compare_rwl1_0_max max v(RWL1_0) from=40n to=49.9n
.meas tran compare_wden_max max v(WDEN) from=40n to=49.9n

* RST_S high at 60 ns holds the control idle with CS and DONE high
.meas tran reset_ren_max max v(REN) from=60n to=69.9n
.meas tran reset_wl_en_max max v(WL_EN) from=60n to=69.9n
.meas tran reset_wden_max max v(WDEN) from=60n to=69.9n
.meas tran reset_sae_max max v(SAE) from=60n to=69.9n

.control
set num_threads=1
tran 10p 70n 0 50p
rusage all
quit
.endc
.end
