Anicol reset synchroniser: release on the second rising edge, DONE held low in reset
.lib cornerMOSlv.lib mos_tt
.include ../../spice/anicol_inv.sp
.include ../../spice/anicol_nand2.sp
.include ../../spice/anicol_nor2.sp
.include ../../spice/anicol_dffs.sp
.include ../../spice/anicol_sync.sp

.param vdd=1.2
.options method=gear reltol=1e-4

* supply
vvdd vdd_src 0 {vdd}
rvdd vdd_src VDD 1

* 100 MHz clock, rising edges at 5, 15, 25 ns and so on
vclk clk_src 0 pulse(0 {vdd} 4.95n 100p 100p 4.9n 10n)
rclk clk_src CLK 1k

* RST_N released at 12 ns, PD pulsed from 52 to 73 ns
vrst rst_src 0 pwl(0 0 12n 0 12.1n {vdd})
rrst rst_src RST_N 1k
vpd pd_src 0 pwl(0 0 52n 0 52.1n {vdd} 73n {vdd} 73.1n 0)
rpd pd_src PD 1k

* DONE_RAW already high, so only the gating keeps DONE low
vdone done_src 0 pwl(0 0 1n 0 1.1n {vdd})
rdone done_src DONE_RAW 1k

xdut CLK RST_N PD DONE_RAW RST_S WL_CLAMP DONE VDD VSS anicol_sync
vss VSS 0 0

* loads: FSM and control inputs, 16 wordline clamp gates (wire and gate estimates)
crst RST_S 0 20f
cclamp WL_CLAMP 0 50f
cdone DONE 0 10f

* release from RST_N: rising edges at 15 and 25 ns, RST_S must fall after the one at 25 ns
.meas tran edge_second when v(CLK)={vdd/2} rise=3
.meas tran rst_s_fall when v(RST_S)={vdd/2} fall=1
.meas tran clamp_fall when v(WL_CLAMP)={vdd/2} fall=1
.meas tran done_rise when v(DONE)={vdd/2} rise=1
.meas tran done_in_reset max v(DONE) from=2n to=24n
.meas tran release_delay_ps param='(rst_s_fall - edge_second) * 1e12'
.meas tran clamp_delay_ps param='(clamp_fall - edge_second) * 1e12'
.meas tran done_delay_ps param='(done_rise - edge_second) * 1e12'

* PD at 52 ns: RST_S rises at once, falls after the second rising edge after 73 ns (85 ns)
.meas tran rst_s_pd when v(RST_S)={vdd/2} rise=1
.meas tran done_pd_fall when v(DONE)={vdd/2} fall=1
.meas tran edge_wake when v(CLK)={vdd/2} rise=9
.meas tran rst_s_wake when v(RST_S)={vdd/2} fall=2
.meas tran pd_set_ps param='(rst_s_pd - 52.05e-9) * 1e12'
.meas tran done_pd_ps param='(done_pd_fall - 52.05e-9) * 1e12'
.meas tran wake_delay_ps param='(rst_s_wake - edge_wake) * 1e12'

.control
set num_threads=1
save CLK RST_S WL_CLAMP DONE
tran 10p 100n
quit
.endc
.end
