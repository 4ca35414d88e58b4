readpath_history: sense latch threshold after a decision of 1 and after a decision of 0
.lib cornerMOSlv.lib mos_tt
.include ../../spice/anicol_inv.sp
.include ../../spice/anicol_nor2.sp
.include ../../spice/anicol_nand2.sp
.include ../../spice/anicol_latch.sp
.param vdd=1.2
.param vdiff=0 previous=0.03
.param vcm={vdd-0.15}

* Two reads 10 ns apart: the first with 30 mV either way, the second at vdiff. The inputs come
* through 20 kOhm and the conveyors' drain switches, which cut them off between reads as in the
* slice, onto 40 fF.
vinp inps 0 pwl(0 {vcm+previous/2} 6n {vcm+previous/2} 6.2n {vcm+vdiff/2})
vinn inns 0 pwl(0 {vcm-previous/2} 6n {vcm-previous/2} 6.2n {vcm-vdiff/2})
rinp inps sp 20k
rinn inns sn 20k
xswp inp ren_n sp vdd sg13_lv_pmos w=12u l=0.13u ng=4
xswn inn ren_n sn vdd sg13_lv_pmos w=12u l=0.13u ng=4
cinp inp 0 40f
cinn inn 0 40f

* REN from 0.5 to 3.8 ns and from 10.5 to 13.8 ns; SAE rises at 3 ns, is held, falls at the second
* read's start and rises again at 13 ns, from drivers of the control's size
vren_in ren_in 0 pwl(0 {vdd} 0.5n {vdd} 0.6n 0 3.8n 0 3.9n {vdd} 10.5n {vdd} 10.6n 0 13.8n 0 13.9n {vdd})
xren ren_in ren vdd 0 anicol_inv wn=0.8u wp=1.6u
xren_n ren ren_n vdd 0 anicol_inv wn=0.8u wp=1.6u
vsae_in sae_in 0 pwl(0 {vdd} 3n {vdd} 3.1n 0 10.5n 0 10.6n {vdd} 13n {vdd} 13.1n 0)
xsae sae_in sae vdd 0 anicol_inv wn=0.8u wp=1.6u
csae sae 0 16f

vdd vdd 0 {vdd}
xlatch inp inn sae ren_n q vdd 0 anicol_latch
cq q 0 20f

.control
set num_threads=1
save xlatch.s1 xlatch.s2

* bisection of the second read's threshold after each first decision; s2 rising reads INP below INN
* The results are made before the first analysis, so that they stay in the plot the loop ends in.
let after_zero = 0
let after_one = 0
foreach sign 1 -1
  let first = 0.03 * $sign
  alterparam previous = $&first
  let low = -0.04
  let high = 0.04
  let step = 0
  while step < 10
    let mid = (low + high)/2
    alterparam vdiff = $&mid
    reset
    tran 5p 15n
    meas tran s2end find xlatch.s2 at=14.9n
    meas tran s1end find xlatch.s1 at=14.9n
    if s2end > s1end
      let low = mid
    else
      let high = mid
    end
    let step = step + 1
  end
  if $sign = 1
    let after_zero = (low + high)/2*1e3
  else
    let after_one = (low + high)/2*1e3
  end
end
let history = abs(after_zero - after_one)
echo "threshold_after_zero_mv = $&after_zero"
echo "threshold_after_one_mv = $&after_one"
echo "history_mv = $&history"
.endc
.end
