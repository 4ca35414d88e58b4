readpath_read: reads of a stored 1 and a stored 0 through one slice of the read path
.lib cornerMOSlv.lib mos_tt
.include ../../spice/anicol_inv.sp
.include ../../spice/anicol_nand2.sp
.include ../../spice/anicol_nor2.sp
.include ../../spice/anicol_cell.sp
.include ../../spice/anicol_colmux.sp
.include ../../spice/anicol_restore.sp
.include ../../spice/anicol_wdrv.sp
.include ../../spice/anicol_conveyor.sp
.include ../../spice/anicol_dac_core.sp
.include ../../spice/anicol_dac_out.sp
.include ../../spice/anicol_vcl_gen.sp
.include ../../spice/anicol_latch.sp
.param vdd=1.2
.temp 27
.options method=gear reltol=2e-4 abstol=1e-10 vntol=1e-5 xtrtol=7

* control timing after the rising edge, from the control block at tt
.param tren=0.63n tfren=2.54n tcsel=0.66n tfcsel=2.58n twl=1.05n tfwl=2.6n
.param tsae=2.16n trst=0.64n tfrst=3.25n tvcl=0.1n tfvcl=6n
.param edge=50p period=10n

* supplies, one source per block for the charge count
vdd vdd 0 {vdd}
vddconv vdd_conv 0 {vdd}
vddcore vdd_core 0 {vdd}
vddlatch vdd_latch 0 {vdd}
vddvcl vdd_vcl 0 {vdd}
vddp vddp 0 {vdd}
vss vss 0 0

* controls, 100 ohm sources with 50 ps edges
* SAE stays high until the next REN rises, so the first cycle starts in evaluation.
vren rens 0 pulse(0 {vdd} {tren-edge/2} {edge} {edge} {tfren-tren-edge} {period})
rren rens ren 100
vrenn renns 0 pulse({vdd} 0 {tren-edge/2} {edge} {edge} {tfren-tren-edge} {period})
rrenn renns ren_n 100
vcsel cselS 0 pulse(0 {vdd} {tcsel-edge/2} {edge} {edge} {tfcsel-tcsel-edge} {period})
rcsel cselS csel0 100
vcseln cselnS 0 pulse({vdd} 0 {tcsel-edge/2} {edge} {edge} {tfcsel-tcsel-edge} {period})
rcseln cselnS csel_n0 100
vsae saes 0 pulse({vdd} 0 {tren-edge/2} {edge} {edge} {tsae-tren-edge} {period})
rsae saes sae 100
vrestore restores 0 pulse({vdd} 0 {trst-edge/2} {edge} {edge} {tfrst-trst-edge} {period})
rrestore restores restore 100
vvclen vclens 0 pulse(0 {vdd} {tvcl-edge/2} {edge} {edge} {tfvcl-tvcl-edge} {period})
rvclen vclens vcl_en 100
vwl0 wl0s 0 pulse(0 {vdd} {twl-edge/2} {edge} {edge} {tfwl-twl-edge} {2*period})
rwl0 wl0s wl0 100
vwl1 wl1s 0 pulse(0 {vdd} {period+twl-edge/2} {edge} {edge} {tfwl-twl-edge} {2*period})
rwl1 wl1s wl1 100
vhigh high 0 {vdd}
vpdn pd_n 0 {vdd}
vcalleg calleg 0 0
vc0 code0 0 0
vc1 code1 0 0
vc2 code2 0 0
vc3 code3 0 {vdd}

* column 0, 16 cells, word 0 holds 1 and word 1 holds 0
xc0 bl0 blb0 wl0 vdd vss anicol_cell
xc1 bl0 blb0 wl1 vdd vss anicol_cell
xc2 bl0 blb0 vss vdd vss anicol_cell
xc3 bl0 blb0 vss vdd vss anicol_cell
xc4 bl0 blb0 vss vdd vss anicol_cell
xc5 bl0 blb0 vss vdd vss anicol_cell
xc6 bl0 blb0 vss vdd vss anicol_cell
xc7 bl0 blb0 vss vdd vss anicol_cell
xc8 bl0 blb0 vss vdd vss anicol_cell
xc9 bl0 blb0 vss vdd vss anicol_cell
xc10 bl0 blb0 vss vdd vss anicol_cell
xc11 bl0 blb0 vss vdd vss anicol_cell
xc12 bl0 blb0 vss vdd vss anicol_cell
xc13 bl0 blb0 vss vdd vss anicol_cell
xc14 bl0 blb0 vss vdd vss anicol_cell
xc15 bl0 blb0 vss vdd vss anicol_cell
cbl0 bl0 vss 30f $ wire estimate
cblb0 blb0 vss 30f $ wire estimate
.ic v(xc0.bitb)=0 v(xc0.bit)={vdd} v(xc1.bitb)={vdd} v(xc1.bit)=0 v(xc2.bitb)=0 v(xc2.bit)={vdd} v(xc3.bitb)={vdd} v(xc3.bit)=0 v(xc4.bitb)=0 v(xc4.bit)={vdd} v(xc5.bitb)={vdd} v(xc5.bit)=0 v(xc6.bitb)=0 v(xc6.bit)={vdd} v(xc7.bitb)={vdd} v(xc7.bit)=0
.ic v(xc8.bitb)=0 v(xc8.bit)={vdd} v(xc9.bitb)={vdd} v(xc9.bit)=0 v(xc10.bitb)=0 v(xc10.bit)={vdd} v(xc11.bitb)={vdd} v(xc11.bit)=0 v(xc12.bitb)=0 v(xc12.bit)={vdd} v(xc13.bitb)={vdd} v(xc13.bit)=0 v(xc14.bitb)=0 v(xc14.bit)={vdd} v(xc15.bitb)={vdd} v(xc15.bit)=0

* unselected columns and the replica bitline, wire and junction estimates
cbl1 bl1 vss 35f
cblb1 blb1 vss 35f
cbl2 bl2 vss 35f
cblb2 blb2 vss 35f
cbl3 bl3 vss 35f
cblb3 blb3 vss 35f
crbl rbl vss 35f
crblb rblb vss 35f

* column access and restore, the slice's own blocks
xmux bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 rbl dl dlb csel0 vss vss vss
+ csel_n0 high high high vss high vddp vss anicol_colmux
xrestore bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 rbl rblb dl dlb rl vcl
+ csel0 vss vss vss csel_n0 high high high vss high restore high vddp vss anicol_restore
xwdrv dl dlb vss vss vddp vss anicol_wdrv
cdl dl vss 8f $ wire estimate
cdlb dlb vss 8f $ wire estimate
crl rl vss 8f $ wire estimate

* read path, slices 1 to 3 present only as VREFN load
xconv dl rl out outr ren_n vdd_conv vss anicol_conveyor
xcore code0 code1 code2 code3 ren ren_n vrefn vdd_core vss anicol_dac_core
xout vrefn rl dl ren calleg vdd_conv vss anicol_dac_out
xout1 vrefn rl1 dl1 vss vss vddp vss anicol_dac_out
xout2 vrefn rl2 dl2 vss vss vddp vss anicol_dac_out
xout3 vrefn rl3 dl3 vss vss vddp vss anicol_dac_out
xvcl vcl vrefn vcl_en pd_n vdd_vcl vss anicol_vcl_gen
cvcl vcl vss 100f $ wire estimate, rail across the slices
xlatch out outr sae q vdd_latch vss anicol_latch
cq q vss 20f

.control
set num_threads=1
save bl0 dl rl out outr q sae ren wl0 wl1 vrefn vcl vddp i(vddconv) i(vddcore) i(vddlatch) i(vddvcl)
tran 2p 40n
let sig = out - outr
let half = vddp[0]/2
foreach k 2 3
  let t0 = $k*10e-9
  meas tran tren50 when ren=$&half rise=1 from=$&t0
  meas tran tsae50 when sae=$&half rise=1 from=$&tren50
  let tend = t0 + 10e-9
  meas tran dlmax max dl from=$&tren50 to=$&tsae50
  meas tran dlmin min dl from=$&tren50 to=$&tsae50
  meas tran dlstart find dl at=$&tren50
  meas tran vclstart find vcl at=$&tren50
  meas tran rlstart find rl at=$&tren50
  meas tran blmax max bl0 from=$&tren50 to=$&tsae50
  meas tran blmin min bl0 from=$&tren50 to=$&tsae50
  meas tran vsig find sig at=$&tsae50
  meas tran vcm find out at=$&tsae50
  let bit = 3 - $k
  if $k = 2
    meas tran tq when q=$&half rise=1 from=$&tsae50
  else
    meas tran tq when q=$&half fall=1 from=$&tsae50
  end
  meas tran qend find q at=$&tend
  meas tran qconv integ i(vddconv) from=$&t0 to=$&tend
  meas tran qcore integ i(vddcore) from=$&t0 to=$&tend
  meas tran qlatch integ i(vddlatch) from=$&t0 to=$&tend
  meas tran qvcl integ i(vddvcl) from=$&t0 to=$&tend
  let exc = (dlmax - dlmin)*1e3
  let swing = (blmax - blmin)*1e3
  let rest = (dlstart - vclstart)*1e3
  let sigmv = vsig*1e3
  let decide = (tq - tsae50)*1e9
  let cconv = -qconv*1e15
  let ccore = -qcore*1e15
  let clatch = -qlatch*1e15
  let cvcl = -qvcl*1e15
  echo "stored$&bit dl_excursion_mv = $&exc"
  echo "stored$&bit dl_max_min_v = $&dlmax $&dlmin"
  echo "stored$&bit dl_at_ren_minus_vcl_mv = $&rest"
  echo "stored$&bit vcl_rl_at_ren_v = $&vclstart $&rlstart"
  echo "stored$&bit bl_swing_mv = $&swing"
  echo "stored$&bit signal_at_sae_mv = $&sigmv"
  echo "stored$&bit out_at_sae_v = $&vcm"
  echo "stored$&bit latch_decision_ns = $&decide"
  echo "stored$&bit q = $&qend"
  echo "stored$&bit charge_conveyor_loads_legs_bleeds_fc = $&cconv"
  echo "stored$&bit charge_dac_core_fc = $&ccore"
  echo "stored$&bit charge_latch_fc = $&clatch"
  echo "stored$&bit charge_vcl_gen_fc = $&cvcl"
end
.endc
.end
