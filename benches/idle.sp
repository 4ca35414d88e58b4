* Anicol long idle: calibration, two writes, the clock stopped for 1 us, then four reads
.include ../spice/anicol_levels.sp
.include generated/idle_stim.sp
.include generated/checkerboard_ic.sp

vdd VDD 0 {vdd}
vss VSS 0 0

* static pins: powered, searched reference
rpd PD 0 500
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

* the held reference and the clamp rail over the stopped clock
.meas tran vrefn_held find v(xdut.vrefn) at={tstop_start}
.meas tran vrefn_before_read find v(xdut.vrefn) at={tstop_end - 0.2n}
.meas tran vrefn_move_mv param='(vrefn_before_read - vrefn_held) * 1e3'
.meas tran vcl_held find v(xdut.vcl) at={tstop_start}
.meas tran vcl_before_read find v(xdut.vcl) at={tstop_end - 0.2n}
.meas tran vcl_move_mv param='(vcl_before_read - vcl_held) * 1e3'

.control
save v(clk) v(rst_n) v(done) v(q0) v(q1) v(q2) v(q3) v(xdut.ren) v(xdut.sae) v(xdut.vrefn) v(xdut.vcl)
run
rusage all
set wr_singlescale
set wr_vecnames
wrdata idle.dat v(clk) v(rst_n) v(done) v(q0) v(q1) v(q2) v(q3) v(xdut.ren) v(xdut.sae)
quit
.endc
.end
