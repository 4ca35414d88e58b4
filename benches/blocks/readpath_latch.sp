readpath_latch: sense latch offset from a slow input ramp, mismatch samples with fixed seeds
.lib cornerMOSlv.lib mos_tt_mismatch
.include ../../spice/anicol_inv.sp
.include ../../spice/anicol_nor2.sp
.include ../../spice/anicol_latch.sp
.param vdd=1.2
.param vcm=1.1
.options method=gear reltol=1e-4

* supplies
vdd vdd 0 {vdd}

* differential input ramps from -30 mV to +30 mV in 120 ns, 1 kohm sources like the read loads
vinp inps 0 pwl(0 {vcm-0.015} 120n {vcm+0.015})
vinn inns 0 pwl(0 {vcm+0.015} 120n {vcm-0.015})
rinp inps inp 1k
rinn inns inn 1k

* one compare every 3 ns
vsae saes 0 pulse(0 {vdd} 1.5n 50p 50p 1.45n 3n)
rsae saes sae 100

xlatch inp inn sae q vdd 0 anicol_latch
cq q 0 20f

.control
set num_threads=1
save q inp inn
let offsets = vector(20)
let k = 0
while k < 20
  let seed = k + 11
  set rndseed = $&seed
  reset
  tran 5p 120n
  * a sample that never flips reads as -30 mV, the end of the ramp
  let tflip = 1e-9
  meas tran tflip when q=0.6 fall=last
  let vos = (0.03*(tflip - 1e-9)/120e-9 - 0.015)*2e3
  echo "offset_sample$&k = $&vos mV"
  let offsets[k] = vos
  let k = k + 1
end
let mean = mean(offsets)
let sigma = sqrt(mean((offsets - mean)^2)*20/19)
echo "latch_offset_mean = $&mean mV"
echo "latch_offset_sigma = $&sigma mV"
.endc
.end
