* Anicol read energy: eight reads of alternating data at 100 MHz with the trim override set
.include ../spice/anicol_levels.sp
.include generated/energy_stim.sp
.include generated/energy_ic.sp

vdd VDD 0 {vdd}

* trim override at code 8, so the search is skipped
vpd pd_src 0 0
rpd pd_src PD 500
vovr ovr_src 0 {vdd}
rovr ovr_src TRIM_OVR 500
vtrim3 trim3_src 0 {vdd}
rtrim3 trim3_src TRIM3 500
rtrim2 TRIM2 0 500
rtrim1 TRIM1 0 500
rtrim0 TRIM0 0 500

xdut CLK RST_N CS WE A0 A1 A2 A3 A4 A5 D0 D1 D2 D3 PD TRIM_OVR TRIM0 TRIM1 TRIM2 TRIM3
+ Q0 Q1 Q2 Q3 DONE CODE0 CODE1 CODE2 CODE3 VDD VSS anicol
vss VSS 0 0

* pin loads
cq0 Q0 0 20f
cq1 Q1 0 20f
cq2 Q2 0 20f
cq3 Q3 0 20f
cdone DONE 0 20f
ccode0 CODE0 0 20f
ccode1 CODE1 0 20f
ccode2 CODE2 0 20f
ccode3 CODE3 0 20f

.meas tran read_charge integ i(vdd) from={tread} to={tread + 80n}
.meas tran read_pj param='-read_charge * vdd / 8 * 1e12'
.meas tran q_last find v(q0) at={tread + 79n}

* reference at SAE of the first and last reads, and slice 1's signal for the first read (a 0)
.meas tran vrefn_first find v(xdut.vrefn) when v(xdut.sae)={vdd/2} rise=1 td={tread}
.meas tran vrefn_last find v(xdut.vrefn) when v(xdut.sae)={vdd/2} rise=8 td={tread}
.meas tran vrefn_first_pct param='100 * vrefn_first / vrefn_last'
.meas tran out_first find v(xdut.xslice1.xperiphery.out) when v(xdut.sae)={vdd/2} rise=1 td={tread}
.meas tran outr_first find v(xdut.xslice1.xperiphery.outr) when v(xdut.sae)={vdd/2} rise=1 td={tread}
.meas tran sae_first_zero_mv param='(out_first - outr_first) * 1e3'

* split by block: the header's output meters, in pJ per read, and the always-on rest
.meas tran control_charge integ i(v.xdut.vmeter_control) from={tread} to={tread + 80n}
.meas tran fsm_charge integ i(v.xdut.vmeter_fsm) from={tread} to={tread + 80n}
.meas tran rows_charge integ i(v.xdut.vmeter_rows) from={tread} to={tread + 80n}
.meas tran reference_charge integ i(v.xdut.vmeter_reference) from={tread} to={tread + 80n}
.meas tran slices_charge integ i(v.xdut.vmeter_slices) from={tread} to={tread + 80n}
.meas tran control_pj param='control_charge * vdd / 8 * 1e12'
.meas tran fsm_pj param='fsm_charge * vdd / 8 * 1e12'
.meas tran rows_pj param='rows_charge * vdd / 8 * 1e12'
.meas tran reference_pj param='reference_charge * vdd / 8 * 1e12'
.meas tran slices_pj param='slices_charge * vdd / 8 * 1e12'
.meas tran rest_pj param='read_pj - control_pj - fsm_pj - rows_pj - reference_pj - slices_pj'

.control
save v(clk) v(q0) v(q1) v(q2) v(q3) i(vdd) v(done) v(xdut.sae) v(xdut.vrefn)
+ v(xdut.xslice1.xperiphery.out) v(xdut.xslice1.xperiphery.outr) i(v.xdut.vmeter_control) i(v.xdut.vmeter_fsm) i(v.xdut.vmeter_rows) i(v.xdut.vmeter_reference) i(v.xdut.vmeter_slices)
run
rusage all
set wr_singlescale
set wr_vecnames
wrdata energy.dat v(clk) v(q0) v(q1) v(q2) v(q3)
quit
.endc
.end
