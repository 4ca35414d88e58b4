* Anicol calibration with the clock high for its shortest time, then a read of a 0 and a 1 in every slice
.include ../spice/anicol_levels.sp
.include generated/calibration_stim.sp
.include generated/calibration_ic.sp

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

.control
set probes = ( v(clk) v(rst_n) v(done) v(q0) v(q1) v(q2) v(q3) v(code0) v(code1) v(code2) v(code3)
+ v(xdut.cal) v(xdut.sae) v(xdut.vrefn) v(xdut.xslice0.xperiphery.xlatch.s1)
+ v(xdut.xslice0.xperiphery.xlatch.s2) v(xdut.xslice0.xperiphery.out) v(xdut.xslice0.xperiphery.outr) )
save $probes
run
rusage all
set wr_singlescale
set wr_vecnames
wrdata calibration.dat $probes
quit
.endc
.end
