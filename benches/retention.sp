* Anicol retention: array held with the periphery powered down, then wake-up, recalibration and reads
.include ../spice/anicol_levels.sp
.include generated/retention_stim.sp
.include generated/retention_ic.sp

vdd VDD 0 {vdd}
vss VSS 0 0

* power-down from the start; RST_N stays high, so the wake-up alone restarts calibration
vpd pd_src 0 pwl(0 {vdd} {tpd} {vdd} {tpd + 100p} 0)
rpd pd_src PD 500
vrst rst_src 0 {vdd}
rrst rst_src RST_N 500
rovr TRIM_OVR 0 500
rtrim3 TRIM3 0 500
rtrim2 TRIM2 0 500
rtrim1 TRIM1 0 500
rtrim0 TRIM0 0 500

xdut CLK RST_N CS WE A0 A1 A2 A3 A4 A5 D0 D1 D2 D3 PD TRIM_OVR TRIM0 TRIM1 TRIM2 TRIM3
+ Q0 Q1 Q2 Q3 DONE CODE0 CODE1 CODE2 CODE3 VDD VSS anicol

cq0 Q0 0 20f
cq1 Q1 0 20f
cq2 Q2 0 20f
cq3 Q3 0 20f
cdone DONE 0 20f
ccode0 CODE0 0 20f
ccode1 CODE1 0 20f
ccode2 CODE2 0 20f
ccode3 CODE3 0 20f

* mean supply current over the last 200 ns of power-down
.meas tran retention_avg avg i(vdd) from={tpd - 200n} to={tpd - 1n}
.meas tran current_ua param='-retention_avg * 1e6'
* DONE must stay low while the periphery is down
.meas tran done_pd max v(done) from=10n to={tpd}
.meas tran done_pd_mv param='done_pd * 1e3'

.control
save v(clk) v(rst_n) v(pd) v(done) v(q0) v(q1) v(q2) v(q3) v(xdut.ren) v(xdut.sae) i(vdd)
run
rusage all
set wr_singlescale
set wr_vecnames
wrdata retention.dat v(clk) v(rst_n) v(pd) v(done) v(q0) v(q1) v(q2) v(q3) v(xdut.ren) v(xdut.sae)
quit
.endc
.end
