Anicol calibration FSM through d_cosim, with the reset synchroniser and a comparator stand-in
.lib cornerMOSlv.lib mos_tt
.include ../../spice/anicol_inv.sp
.include ../../spice/anicol_nand2.sp
.include ../../spice/anicol_nor2.sp
.include ../../spice/anicol_dffs.sp
.include ../../spice/anicol_dff.sp
.include ../../spice/anicol_delay.sp
.include ../../spice/anicol_sync.sp
.include ../../spice/anicol_fsm.sp

.param vdd=1.2
.options method=gear reltol=1e-4

* supplies
vvdd vdd_src 0 {vdd}
rvdd vdd_src VDD 1
vvddp vddp_src 0 {vdd}
rvddp vddp_src VDDP 1
vss VSS 0 0

* 100 MHz clock, rising edges at 5, 15, 25 ns and so on, falling edges at 10, 20, 30 ns
vclk clk_src 0 pulse(0 {vdd} 4.95n 100p 100p 4.9n 10n)
rclk clk_src CLK 1k

* Reset released at 12 ns for a search. Reset again from 390 ns with TRIM_OVR high and TRIM = 5,
* released at 412 ns. TRIM_OVR falls at 492 ns, while DONE is high, so a new search must run.
vrst rst_src 0 pwl(0 0 12n 0 12.1n {vdd} 390n {vdd} 390.1n 0 412n 0 412.1n {vdd})
rrst rst_src RST_N 1k
vpd pd_src 0 0
rpd pd_src PD 1k
vovr ovr_src 0 pwl(0 0 385n 0 385.1n {vdd} 492n {vdd} 492.1n 0)
rovr ovr_src TRIM_OVR 1k
vtrim0 trim0_src 0 pwl(0 0 385n 0 385.1n {vdd})
rtrim0 trim0_src TRIM0 1k
vtrim2 trim2_src 0 pwl(0 0 385n 0 385.1n {vdd})
rtrim2 trim2_src TRIM2 1k
rtrim1 TRIM1 VSS 1k
rtrim3 TRIM3 VSS 1k

xsync CLK RST_N PD DONE_RAW RST_S WL_CLAMP DONE VDD VSS anicol_sync
xfsm CLK RST_S Q0 TRIM_OVR TRIM0 TRIM1 TRIM2 TRIM3 CODE0 CODE1 CODE2 CODE3 CAL RCELL0 RCELL1 DONE_RAW
+ VDDP VSS anicol_fsm

* Comparator stand-in. The code DAC gives vdd*CODE/15 and the target vdd*(9.5 + RCELL0)/15, so the
* passes land at 9, 10, 9, 10 and the rounded average is 10. Q0 is high while the code is below target.
rcode0 CODE0 vcode 150k
rcode1 CODE1 vcode 75k
rcode2 CODE2 vcode 37.5k
rcode3 CODE3 vcode 18.75k
rtarget_hi VDD vtarget 15.789k
rtarget_cell RCELL0 vtarget 150k
rtarget_lo vtarget VSS 33.333k
rbias VDD vbias 100k
xbias vbias vbias VSS VSS sg13_lv_nmos w=1u l=0.5u
xtail tail vbias VSS VSS sg13_lv_nmos w=1u l=0.5u
xina ncode vcode tail VSS sg13_lv_nmos w=2u l=0.5u
xinb ntarget vtarget tail VSS sg13_lv_nmos w=2u l=0.5u
xloada ncode ncode VDD VDD sg13_lv_pmos w=1u l=0.5u
xloadb ntarget ncode VDD VDD sg13_lv_pmos w=1u l=0.5u
xq1 ntarget q1 VDD VSS anicol_inv wn=0.3u wp=0.6u
xq2 q1 q2 VDD VSS anicol_inv wn=0.3u wp=0.6u
xq3 q2 decision VDD VSS anicol_inv wn=0.3u wp=0.6u

* The decision is taken at the compare's rising edge and reaches Q0 about 1 ns later, as the sense
* latch holds its result until the next compare, because CODE already shows the next compare's code
* at the rising edge where the FSM takes Q0.
xclk_n CLK clk_n VDD VSS anicol_inv
xtake decision clk_n taken taken_n VDD VSS anicol_dff
xlate taken Q0 VDD VSS anicol_delay l=2u wc=0.5u

* loads on the FSM outputs (DAC core switch gates and control flops, wire and gate estimates)
ccode0 CODE0 0 20f
ccode1 CODE1 0 20f
ccode2 CODE2 0 20f
ccode3 CODE3 0 20f
ccal CAL 0 10f
crcell0 RCELL0 0 10f
crcell1 RCELL1 0 10f

* code as a number, for the measures
bcode code 0 v='(v(CODE0)>vdd/2) + 2*(v(CODE1)>vdd/2) + 4*(v(CODE2)>vdd/2) + 8*(v(CODE3)>vdd/2)'

* search: the code of each of the 16 compares just after the rising edge that starts it, the four
* passes in turn on each bit from bit 3, with two cycles without a compare between bits
.meas tran code_warm find v(code) at=66n
.meas tran pass0_trial1 find v(code) at=76n
.meas tran pass1_trial1 find v(code) at=86n
.meas tran pass2_trial1 find v(code) at=96n
.meas tran pass3_trial1 find v(code) at=106n
.meas tran pass0_trial2 find v(code) at=136n
.meas tran pass1_trial2 find v(code) at=146n
.meas tran pass2_trial2 find v(code) at=156n
.meas tran pass3_trial2 find v(code) at=166n
.meas tran pass0_trial3 find v(code) at=196n
.meas tran pass1_trial3 find v(code) at=206n
.meas tran pass2_trial3 find v(code) at=216n
.meas tran pass3_trial3 find v(code) at=226n
.meas tran pass0_trial4 find v(code) at=256n
.meas tran pass1_trial4 find v(code) at=266n
.meas tran pass2_trial4 find v(code) at=276n
.meas tran pass3_trial4 find v(code) at=286n
.meas tran cal_after_search find v(CAL) at=328n
.meas tran code_search find v(code) at=328n
.meas tran done_search when v(DONE)={vdd/2} rise=1
.meas tran cycles_to_done param='(done_search - 12.05n) / 10n'

* trim override at release, four settling compares
.meas tran done_in_reset max v(DONE) from=392n to=425n
.meas tran cal_override_settling find v(CAL) at=465n
.meas tran done_override when v(DONE)={vdd/2} rise=2
.meas tran override_cycles param='(done_override - 412.05n) / 10n'
.meas tran code_override find v(code) at=485n

* override removed while done
.meas tran done_drop when v(DONE)={vdd/2} fall=2
.meas tran done_drop_ns param='(done_drop - 492.05n) * 1e9'
.meas tran done_research when v(DONE)={vdd/2} rise=3
.meas tran research_cycles param='(done_research - 492.05n) / 10n'
.meas tran code_research find v(code) at=820n

.control
set num_threads=1
save CLK DONE CAL code
tran 20p 830n
rusage all
quit
.endc
.end
