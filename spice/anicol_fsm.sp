* Anicol calibration FSM, Icarus model of rtl/anicol_cal.sv behind transistor buffers

.subckt anicol_fsm CLK RST_S Q0 TRIM_OVR TRIM0 TRIM1 TRIM2 TRIM3 CODE0 CODE1 CODE2 CODE3 CAL RCELL0
+ RCELL1 DONE_RAW VDDP VSS

* Build the model with make -f mk/fsm.mk fsm. Signoff replaces $ROOT by the project root. ngspice
* itself leaves it as it is and lowers the case, so a run by hand needs a link named $root to the
* project root in its working folder. A missing model only prints "Unable to open input file".
* An output of the model that falls more than its delay behind ngspice's time forces ngspice to cut
* its step back to a breakpoint just after the last accepted point, and the step can then collapse
* ("timestep too small"). The FSM acts on the falling edge and is not needed before the next rising
* edge, so 500 ps of delay costs nothing.
.model anicol_fsm_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/fsm/anicol_cal.vvp"] delay=500p

* Thresholds are equal, so a slow edge never reaches the model as X (1 to X counts as a negedge).
.model anicol_fsm_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
* An output that the model has not yet set reads as low, so the buffers never start at mid-rail.
.model anicol_fsm_out dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=100p t_fall=100p

* inputs
ain [CLK RST_S Q0 TRIM_OVR TRIM3 TRIM2 TRIM1 TRIM0]
+ [clk_d rst_d q0_d ovr_d trim3_d trim2_d trim1_d trim0_d] anicol_fsm_in

* Verilog ports in declaration order, vectors most significant bit first
acal [clk_d rst_d q0_d ovr_d trim3_d trim2_d trim1_d trim0_d]
+ [code3_d code2_d code1_d code0_d cal_d rcell1_d rcell0_d done_d] anicol_fsm_logic

* outputs
aout [code3_d code2_d code1_d code0_d cal_d rcell1_d rcell0_d done_d]
+ [code3_a code2_a code1_a code0_a cal_a rcell1_a rcell0_a done_a] anicol_fsm_out

* buffers on VDDP
xcode3a code3_a code3_n VDDP VSS anicol_inv wn=0.3u wp=0.6u
xcode3b code3_n CODE3 VDDP VSS anicol_inv wn=0.6u wp=1.2u
xcode2a code2_a code2_n VDDP VSS anicol_inv wn=0.3u wp=0.6u
xcode2b code2_n CODE2 VDDP VSS anicol_inv wn=0.6u wp=1.2u
xcode1a code1_a code1_n VDDP VSS anicol_inv wn=0.3u wp=0.6u
xcode1b code1_n CODE1 VDDP VSS anicol_inv wn=0.6u wp=1.2u
xcode0a code0_a code0_n VDDP VSS anicol_inv wn=0.3u wp=0.6u
xcode0b code0_n CODE0 VDDP VSS anicol_inv wn=0.6u wp=1.2u
xcala cal_a cal_n VDDP VSS anicol_inv wn=0.3u wp=0.6u
xcalb cal_n CAL VDDP VSS anicol_inv wn=0.6u wp=1.2u
xrcell1a rcell1_a rcell1_n VDDP VSS anicol_inv wn=0.3u wp=0.6u
xrcell1b rcell1_n RCELL1 VDDP VSS anicol_inv wn=0.6u wp=1.2u
xrcell0a rcell0_a rcell0_n VDDP VSS anicol_inv wn=0.3u wp=0.6u
xrcell0b rcell0_n RCELL0 VDDP VSS anicol_inv wn=0.6u wp=1.2u
xdonea done_a done_n VDDP VSS anicol_inv wn=0.3u wp=0.6u
xdoneb done_n DONE_RAW VDDP VSS anicol_inv wn=0.6u wp=1.2u

.ends anicol_fsm
