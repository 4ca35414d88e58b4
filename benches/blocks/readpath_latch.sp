readpath_latch: input offset of one sense amplifier sample by bisection, and its decision time
.lib cornerMOSlv.lib mos_tt
.include ../../spice/anicol_inv.sp
.include ../../spice/anicol_nor2.sp
.include ../../spice/anicol_latch.sp
.param vdd=1.2
.param vdiff=0
.param vcm={vdd-0.15}
.param qinit=0

* The inputs come through the read loads' resistance and the conveyor drains' capacitance
* (estimates). Common mode sits 0.15 V under VDD, where OUT and OUTR sit at SAE.
vinp inps 0 {vcm+vdiff/2}
vinn inns 0 {vcm-vdiff/2}
rinp inps inp 2k
rinn inns inn 2k
cinp inp 0 15f
cinn inn 0 15f

* REN from 0.1 ns, SAE at 2 ns and REN off 0.3 ns later, as in the macro at ss, each from a
* driver of the control's size
vren_in ren_in 0 pwl(0 {vdd} 0.1n {vdd} 0.2n 0 2.3n 0 2.4n {vdd})
xren ren_in ren vdd 0 anicol_inv wn=0.8u wp=1.6u
cren ren 0 16f
vsae_in sae_in 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
xsae sae_in sae vdd 0 anicol_inv wn=0.8u wp=1.6u
csae sae 0 16f

vdd vdd 0 {vdd}
xlatch inp inn ren sae q vdd 0 anicol_latch
cq q 0 20f
.ic v(xlatch.held)={vdd*qinit} v(xlatch.held_n)={vdd*(1-qinit)}

.control
set num_threads=1
save sae inp inn xlatch.s1 xlatch.s2 xlatch.pp xlatch.pn q vdd

* bisection on the input difference; s2 rising means INP was read below INN
let low = -0.03
let high = 0.03
let step = 0
let slowest = 0
while step < 9
  let mid = (low + high)/2
  alterparam vdiff = $&mid
  reset
  tran 5p 4n
  meas tran s2end find xlatch.s2 at=3.9n
  meas tran s1end find xlatch.s1 at=3.9n
  if s2end > s1end
    let low = mid
  else
    let high = mid
  end
  let step = step + 1
end
let offset = (low + high)/2*1e3
echo "latch_offset_mv = $&offset"

* decision and Q for 10 mV either way from the offset, Q starting from the other state
foreach sign 1 -1
  let input = (low + high)/2 + $sign*0.01
  alterparam vdiff = $&input
  set vin = "$&input"
  if $sign = 1
    alterparam qinit = 1
  else
    alterparam qinit = 0
  end
  reset
  tran 5p 4n
  let half = v(vdd)[0]/2
  meas tran tsae when sae=$&half rise=1
  meas tran pre_cm find xlatch.pp at=1.95n
  meas tran pre_cm_n find xlatch.pn at=1.95n
  let gain = (pre_cm - pre_cm_n)/$vin
  let cm = (pre_cm + pre_cm_n)/2
  if $sign = 1
    meas tran ts1 when xlatch.s1=$&half rise=1
    meas tran tq when q=$&half fall=1
    let decide = (ts1 - tsae)*1e9
    echo "latch_decision_ns_high = $&decide"
  else
    meas tran ts2 when xlatch.s2=$&half rise=1
    meas tran tq when q=$&half rise=1
    let decide = (ts2 - tsae)*1e9
    echo "latch_decision_ns_low = $&decide"
  end
  let sae_q = (tq - tsae)*1e9
  if sae_q > slowest
    let slowest = sae_q
  end
  echo "preamp_gain_sign$sign = $&gain"
  echo "latch_input_cm_v_sign$sign = $&cm"
end
echo "sae_to_q_ns = $&slowest"
.endc
.end
