readpath_latch: input offset of one sense latch sample by bisection, and its decision time
.lib cornerMOSlv.lib mos_tt
.include ../../spice/anicol_inv.sp
.include ../../spice/anicol_nor2.sp
.include ../../spice/anicol_nand2.sp
.include ../../spice/anicol_latch.sp
.param vdd=1.2
.param vdiff=0
.param vcm={vdd-0.15}

* The inputs come through the read loads' resistance and the conveyor drains' capacitance
* (estimates). Common mode sits 0.15 V under VDD, where OUT and OUTR sit at SAE.
vinp inps 0 {vcm+vdiff/2}
vinn inns 0 {vcm-vdiff/2}
rinp inps inp 2k
rinn inns inn 2k
cinp inp 0 15f
cinn inn 0 15f

* SAE from a driver of the control's size, rising at 1 ns
vsae_in sae_in 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
xsae sae_in sae vdd 0 anicol_inv wn=0.8u wp=1.6u
csae sae 0 16f

vdd vdd 0 {vdd}
* REN low, REN_N high: the input hold acts as soon as the latch has decided, the worst case for a
* slow decision
xlatch inp inn sae vdd q vdd 0 anicol_latch
cq q 0 20f

.control
set num_threads=1
save sae inp inn xlatch.s1 xlatch.s2 q vdd

* bisection on the input difference; s2 rising means INP was read below INN
let low = -0.03
let high = 0.03
let step = 0
while step < 9
  let mid = (low + high)/2
  alterparam vdiff = $&mid
  reset
  tran 5p 3n
  meas tran s2end find xlatch.s2 at=2.9n
  meas tran s1end find xlatch.s1 at=2.9n
  if s2end > s1end
    let low = mid
  else
    let high = mid
  end
  let step = step + 1
end
let offset = (low + high)/2*1e3
echo "latch_offset_mv = $&offset"

* decision time for 10 mV either way from the offset
foreach sign 1 -1
  let input = (low + high)/2 + $sign*0.01
  alterparam vdiff = $&input
  reset
  tran 5p 3n
  let half = v(vdd)[0]/2
  meas tran tsae when sae=$&half rise=1
  if $sign = 1
    meas tran ts1 when xlatch.s1=$&half rise=1
    let decide = (ts1 - tsae)*1e9
    echo "latch_decision_ns_high = $&decide"
  else
    meas tran ts2 when xlatch.s2=$&half rise=1
    let decide = (ts2 - tsae)*1e9
    echo "latch_decision_ns_low = $&decide"
  end
end
.endc
.end
