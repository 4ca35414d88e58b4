readpath_read_sae_early: reads of a stored 1 and a stored 0, latch precharged while REN is high
.lib cornerMOSlv.lib mos_tt
.include ../../spice/anicol_inv.sp
.include ../../spice/anicol_nand2.sp
.include ../../spice/anicol_nor2.sp
.include ../../spice/anicol_cell.sp
.include ../../spice/anicol_conveyor.sp
.include ../../spice/anicol_dac_core.sp
.include ../../spice/anicol_dac_out.sp
.include ../../spice/anicol_vcl_gen.sp
.include ../../spice/anicol_latch.sp
.param vdd=1.2
.options method=gear reltol=1e-4

* supplies, one source per block for the charge count
vdd vdd 0 {vdd}
vddconv vdd_conv 0 {vdd}
vddcore vdd_core 0 {vdd}
vddlatch vdd_latch 0 {vdd}
vddvcl vdd_vcl 0 {vdd}
vddp vddp 0 {vdd}
vss vss 0 0

* timing, 100 ohm sources with 50 ps edges; dummy reads in cycles 0 and 1 set VREFN and the line levels
* SAE falls when REN rises, so that the latch precharge kicks OUT and OUTR while the loads hold them
vren rens 0 pwl(0 0 0.3n 0 0.35n {vdd} 2.6n {vdd} 2.65n 0 10.3n 0 10.350000000000001n {vdd} 12.6n {vdd} 12.65n 0 20.3n 0 20.35n {vdd} 22.6n {vdd} 22.650000000000002n 0 30.3n 0 30.35n {vdd} 32.6n {vdd} 32.65n 0)
rren rens ren 100
vrenn ren_ns 0 pwl(0 {vdd} 0.3n {vdd} 0.35n 0 2.6n 0 2.65n {vdd} 10.3n {vdd} 10.350000000000001n 0 12.6n 0 12.65n {vdd} 20.3n {vdd} 20.35n 0 22.6n 0 22.650000000000002n {vdd} 30.3n {vdd} 30.35n 0 32.6n 0 32.65n {vdd})
rrenn ren_ns ren_n 100
vsae saes 0 pwl(0 {vdd} 0.3n {vdd} 0.35n 0 2.2n 0 2.25n {vdd} 10.3n {vdd} 10.35n 0 12.2n 0 12.25n {vdd} 20.3n {vdd} 20.35n 0 22.2n 0 22.25n {vdd} 30.3n {vdd} 30.35n 0 32.2n 0 32.25n {vdd})
rsae saes sae 100
vvclen vcl_ens 0 pwl(0 0 0.1n 0 0.15000000000000002n {vdd} 6.0n {vdd} 6.05n 0 10.1n 0 10.15n {vdd} 16.0n {vdd} 16.05n 0 20.1n 0 20.150000000000002n {vdd} 26.0n {vdd} 26.05n 0 30.1n 0 30.15n {vdd} 36n {vdd} 36.05n 0)
rvclen vcl_ens vcl_en 100
vrestore restores 0 pwl(0 {vdd} 0.3n {vdd} 0.35n 0 3.3n 0 3.3499999999999996n {vdd} 10.3n {vdd} 10.350000000000001n 0 13.3n 0 13.350000000000001n {vdd} 20.3n {vdd} 20.35n 0 23.3n 0 23.35n {vdd} 30.3n {vdd} 30.35n 0 33.3n 0 33.35n {vdd})
rrestore restores restore 100
vrestoren restore_ns 0 pwl(0 0 0.3n 0 0.35n {vdd} 3.3n {vdd} 3.3499999999999996n 0 10.3n 0 10.350000000000001n {vdd} 13.3n {vdd} 13.350000000000001n 0 20.3n 0 20.35n {vdd} 23.3n {vdd} 23.35n 0 30.3n 0 30.35n {vdd} 33.3n {vdd} 33.35n 0)
rrestoren restore_ns restore_n 100
vwl0 wl0s 0 pwl(0 0 21n 0 21.05n {vdd} 22.5n {vdd} 22.55n 0)
rwl0 wl0s wl0 100
vwl1 wl1s 0 pwl(0 0 31n 0 31.05n {vdd} 32.5n {vdd} 32.55n 0)
rwl1 wl1s wl1 100
vpdn pd_n 0 {vdd}
vcalleg calleg 0 0
vc0 code0 0 0
vc1 code1 0 0
vc2 code2 0 0
vc3 code3 0 {vdd}

* column of 16 cells, word 0 holds 1 and word 1 holds 0
xc0 bl blb wl0 vdd vss anicol_cell
xc1 bl blb wl1 vdd vss anicol_cell
xc2 bl blb vss vdd vss anicol_cell
xc3 bl blb vss vdd vss anicol_cell
xc4 bl blb vss vdd vss anicol_cell
xc5 bl blb vss vdd vss anicol_cell
xc6 bl blb vss vdd vss anicol_cell
xc7 bl blb vss vdd vss anicol_cell
xc8 bl blb vss vdd vss anicol_cell
xc9 bl blb vss vdd vss anicol_cell
xc10 bl blb vss vdd vss anicol_cell
xc11 bl blb vss vdd vss anicol_cell
xc12 bl blb vss vdd vss anicol_cell
xc13 bl blb vss vdd vss anicol_cell
xc14 bl blb vss vdd vss anicol_cell
xc15 bl blb vss vdd vss anicol_cell
cbl bl vss 30f $ wire estimate
cblb blb vss 30f $ wire estimate
.ic v(xc0.bitb)=0 v(xc0.bit)={vdd} v(xc1.bitb)={vdd} v(xc1.bit)=0 v(xc2.bitb)=0 v(xc2.bit)={vdd} v(xc3.bitb)={vdd} v(xc3.bit)=0 v(xc4.bitb)=0 v(xc4.bit)={vdd} v(xc5.bitb)={vdd} v(xc5.bit)=0 v(xc6.bitb)=0 v(xc6.bit)={vdd} v(xc7.bitb)={vdd} v(xc7.bit)=0
.ic v(xc8.bitb)=0 v(xc8.bit)={vdd} v(xc9.bitb)={vdd} v(xc9.bit)=0 v(xc10.bitb)=0 v(xc10.bit)={vdd} v(xc11.bitb)={vdd} v(xc11.bit)=0 v(xc12.bitb)=0 v(xc12.bit)={vdd} v(xc13.bitb)={vdd} v(xc13.bit)=0 v(xc14.bitb)=0 v(xc14.bit)={vdd} v(xc15.bitb)={vdd} v(xc15.bit)=0

* stand-ins for the column mux and the restore switches
* The restore stand-ins are transmission gates because an NMOS alone, gate at VDDP, barely
* conducts with both ends near V_CL and leaves the lines wherever they were pushed.
xmux bl vddp dl vss sg13_lv_nmos w=20u l=0.5u
xrbl bl restore vcl vss sg13_lv_nmos w=1u l=0.5u
xrblb blb restore vcl vss sg13_lv_nmos w=1u l=0.5u
xrdl dl restore vcl vss sg13_lv_nmos w=1u l=0.5u
xrrl rl restore vcl vss sg13_lv_nmos w=1u l=0.5u
xrblp bl restore_n vcl vddp sg13_lv_pmos w=1u l=0.13u
xrblbp blb restore_n vcl vddp sg13_lv_pmos w=1u l=0.13u
xrdlp dl restore_n vcl vddp sg13_lv_pmos w=1u l=0.13u
xrrlp rl restore_n vcl vddp sg13_lv_pmos w=1u l=0.13u

* read path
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
save bl dl rl out outr q sae wl0 wl1 vrefn vcl i(vddconv) i(vddcore) i(vddlatch) i(vddvcl)
tran 2p 40n
let sig = out - outr
foreach k 2 3
  let t0 = $k*10e-9
  let tren = t0 + 0.3e-9
  let tsae = t0 + 2.2e-9
  let tend = t0 + 10e-9
  meas tran dlmax max dl from=$&tren to=$&tsae
  meas tran dlmin min dl from=$&tren to=$&tsae
  meas tran blmax max bl from=$&tren to=$&tsae
  meas tran blmin min bl from=$&tren to=$&tsae
  meas tran vsig find sig at=$&tsae
  meas tran vcm find out at=$&tsae
  let kwl = $k - 2
  let bit = 3 - $k
  meas tran twl when v(wl$&kwl)=0.6 rise=1
  meas tran tsae50 when sae=0.6 rise=1 from=$&t0
  * a signal already past 20 mV when the wordline rises counts as safe at once
  let tsafe = twl
  if $k = 2
    meas tran tsafe when sig=-0.02 fall=1 from=$&twl
    meas tran tq when q=0.6 rise=1 from=$&tsae
  else
    meas tran tsafe when sig=0.02 rise=1 from=$&twl
    meas tran tq when q=0.6 fall=1 from=$&tsae
  end
  meas tran qend find q at=$&tend
  meas tran qconv integ i(vddconv) from=$&t0 to=$&tend
  meas tran qcore integ i(vddcore) from=$&t0 to=$&tend
  meas tran qlatch integ i(vddlatch) from=$&t0 to=$&tend
  meas tran qvcl integ i(vddvcl) from=$&t0 to=$&tend
  let exc = (dlmax - dlmin)*1e3
  let swing = (blmax - blmin)*1e3
  let sigmv = vsig*1e3
  let safe = (tsafe - twl)*1e9
  let decide = (tq - tsae50)*1e9
  let cconv = -qconv*1e15
  let ccore = -qcore*1e15
  let clatch = -qlatch*1e15
  let cvcl = -qvcl*1e15
  echo "stored$&bit dl_excursion_mv = $&exc"
  echo "stored$&bit bl_swing_mv = $&swing"
  echo "stored$&bit signal_at_sae_mv = $&sigmv"
  echo "stored$&bit out_at_sae_v = $&vcm"
  echo "stored$&bit wl_to_safe_sae_ns = $&safe"
  echo "stored$&bit latch_decision_ns = $&decide"
  echo "stored$&bit q = $&qend"
  echo "stored$&bit charge_conveyor_loads_legs_bleeds_fc = $&cconv"
  echo "stored$&bit charge_dac_core_fc = $&ccore"
  echo "stored$&bit charge_latch_fc = $&clatch"
  echo "stored$&bit charge_vcl_gen_fc = $&cvcl"
end
.endc
.end
