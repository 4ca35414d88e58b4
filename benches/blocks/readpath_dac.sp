readpath_dac: reference current against code, and VREFN settling
.lib cornerMOSlv.lib mos_tt
.include ../../spice/anicol_inv.sp
.include ../../spice/anicol_nand2.sp
.include ../../spice/anicol_nor2.sp
.include ../../spice/anicol_cell.sp
.include ../../spice/anicol_conveyor.sp
.include ../../spice/anicol_dac_core.sp
.include ../../spice/anicol_dac_out.sp
.param vdd=1.2
.param code=8
.param renon=0
.param bit0='code-2*floor(code/2)'
.param bit1='floor(code/2)-2*floor(code/4)'
.param bit2='floor(code/4)-2*floor(code/8)'
.param bit3='floor(code/8)'

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* code and enables, 100 ohm source, 50 ps edges
vcode0 c0s 0 {vdd*bit0}
vcode1 c1s 0 {vdd*bit1}
vcode2 c2s 0 {vdd*bit2}
vcode3 c3s 0 {vdd*bit3}
rc0 c0s code0 100
rc1 c1s code1 100
rc2 c2s code2 100
rc3 c3s code3 100
vren rens 0 pwl(0 {vdd*renon} 0.605n {vdd*renon} 0.655n {vdd} 2.515n {vdd} 2.565n 0 10.605n 0 10.655n {vdd} 12.515n {vdd} 12.565n 0 20.605n 0 20.655n {vdd} 22.515n {vdd} 22.565n 0 30.605n 0 30.655n {vdd} 32.515n {vdd} 32.565n 0)
vrenn renns 0 pwl(0 {vdd*(1-renon)} 0.605n {vdd*(1-renon)} 0.655n 0 2.515n 0 2.565n {vdd} 10.605n {vdd} 10.655n 0 12.515n 0 12.565n {vdd} 20.605n {vdd} 20.655n 0 22.515n 0 22.565n {vdd} 30.605n {vdd} 30.655n 0 32.515n 0 32.565n {vdd})
rren rens ren 100
rrenn renns ren_n 100
vwl wls 0 pwl(0 0 1.025n 0 1.075n {vdd} 2.575n {vdd} 2.625n 0)
rwl wls wl 100

* reference path of one slice
* The core's code latches are shut while REN is high, so for the operating points (corecal = 1)
* the core runs as in calibration, CALRUN high with its REN_N pin high and the latches open. The
* legs then see the code as in a read window.
.param corecal=0
vcalrun calrun 0 {vdd*corecal}
vrenc rencs 0 pwl(0 {vdd*(1-renon+renon*corecal)} 0.605n {vdd*(1-renon+renon*corecal)} 0.655n 0 2.515n 0 2.565n {vdd} 10.605n {vdd} 10.655n 0 12.515n 0 12.565n {vdd} 20.605n {vdd} 20.655n 0 22.515n 0 22.565n {vdd} 30.605n {vdd} 30.655n 0 32.515n 0 32.565n {vdd})
rrenc rencs ren_n_core 100
xcore code0 code1 code2 code3 ren ren_n_core calrun vrefn vdd vss anicol_dac_core
xout vrefn rlo dlo ren vss vdd vss anicol_dac_out
vsrl rl rlo 0
vsdl dl dlo 0
xconv dl rl out outr ren_n vdd vss anicol_conveyor
* gate load of the three other slices' legs
xout1 vrefn rl1 dl1 vss vss vdd vss anicol_dac_out
xout2 vrefn rl2 dl2 vss vss vdd vss anicol_dac_out
xout3 vrefn rl3 dl3 vss vss vdd vss anicol_dac_out

* cell read current at the conveyor level
xcell bl blb wl vdd vss anicol_cell
vsbl bl blc 0
xconvc blc blr oc ocr vss vdd vss anicol_conveyor
vblb blb 0 {vdd}
vblr blr 0 {vdd}
.ic v(xcell.bitb)=0 v(xcell.bit)={vdd} v(vrefn)=0 v(xcore.pbias)={vdd}

.control
set num_threads=1
save vrefn i(vsrl) i(vsdl) i(vsbl) i(vdd)

* settled reference at every code, read window held open
alterparam renon = 1
alterparam corecal = 1
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code = $k
  reset
  op
  let iref = i(vsrl) - i(vsdl)
  echo "iref_code$k = $&iref"
  if $k = 8
    set irefdc = "$&iref"
    let ib = i(vsdl)
    set ibleed = "$&ib"
  end
end

* four reads at code 8, the first from VREFN and PBIAS discharged
alterparam code = 8
alterparam renon = 0
alterparam corecal = 0
reset
tran 5p 34n
meas tran i1n avg i(vsbl) from=2.0n to=2.2n
let i1 = -i1n
let iref = i(vsrl) - i(vsdl)
meas tran irefcold find iref at=2.16n
meas tran irefheld find iref at=32.16n
meas tran vrefn_held find v(vrefn) at=30.3n
meas tran vrefn_end find v(vrefn) at=32.54n
let ratio = i1/$irefdc
let cold = irefcold/$irefdc
let held = irefheld/$irefdc
echo "iref_dc = $irefdc"
echo "ibleed_dc = $ibleed"
echo "i1 = $&i1"
echo "i1_over_iref = $&ratio"
echo "iref_cold_over_dc = $&cold"
echo "iref_held_over_dc = $&held"
.endc
.end
