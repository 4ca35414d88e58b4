* Anicol wake-up: traffic under the trim override, a power-down between reads, a wake-up with a search, then a power-down under the trim override and its wake-up
.include ../spice/anicol_levels.sp
.include generated/wake_stim.sp
.include generated/checkerboard_ic.sp

vdd VDD 0 {vdd}
vss VSS 0 0

* PD high for two spans with the clock running. TRIM_OVR, with TRIM at 8, is high from the start,
* falls inside the first span and rises again inside the second.
vpd pd_src 0 pwl(0 0 {tpd1} 0 {tpd1 + 0.1n} {vdd} {tpd1_end} {vdd} {tpd1_end + 0.1n} 0
+ {tpd2} 0 {tpd2 + 0.1n} {vdd} {tpd2_end} {vdd} {tpd2_end + 0.1n} 0)
rpd pd_src PD 500
vovr ovr_src 0 pwl(0 {vdd} {(tpd1 + tpd1_end) / 2} {vdd} {(tpd1 + tpd1_end) / 2 + 0.1n} 0
+ {(tpd2 + tpd2_end) / 2} 0 {(tpd2 + tpd2_end) / 2 + 0.1n} {vdd})
rovr ovr_src TRIM_OVR 500
vtrim3 trim3_src 0 {vdd}
rtrim3 trim3_src TRIM3 500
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

* DONE must stay low through both power-downs
.meas tran done_pd1 max v(done) from={tpd1 + 1n} to={tpd1_end}
.meas tran done_pd2 max v(done) from={tpd2 + 1n} to={tpd2_end}
.meas tran done_pd_mv param='max(done_pd1, done_pd2) * 1e3'

.control
set num_threads=1
save v(clk) v(rst_n) v(pd) v(done) v(q0) v(q1) v(q2) v(q3) v(code0) v(code1) v(code2) v(code3)
run
rusage all
set wr_singlescale
set wr_vecnames
wrdata wake.dat v(clk) v(rst_n) v(pd) v(done) v(q0) v(q1) v(q2) v(q3) v(code0) v(code1) v(code2) v(code3)
quit
.endc
.end
