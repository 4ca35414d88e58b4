readpath_vcl: clamp rail level with the window on and with the keeper alone, against the reference conveyor
.lib cornerMOSlv.lib mos_tt
.include ../../spice/anicol_inv.sp
.include ../../spice/anicol_nand2.sp
.include ../../spice/anicol_nor2.sp
.include ../../spice/anicol_cell.sp
.include ../../spice/anicol_vcl_gen.sp
.include ../../spice/anicol_conveyor.sp
.include ../../spice/anicol_dac_core.sp
.include ../../spice/anicol_dac_out.sp
.param vdd=1.2
.param en=1.2

* DAC core at code 8 with the read window held open, so VREFN and the reference legs settle
vdd vdd 0 {vdd}
vrail vdd_rail 0 {vdd}
vren ren 0 {vdd}
vren_n ren_n 0 0
vcode3 code3 0 {vdd}
ven en 0 {en}
vpd pd_n 0 {vdd}
xcore 0 0 0 code3 ren ren_n 0 vrefn vdd 0 anicol_dac_core

xrail vcl vrefn en pd_n vdd_rail 0 anicol_vcl_gen
cvcl vcl 0 1p

* reference conveyor on the real leg and bleed, for the level the rail must match
xconv dl rl out outr ren_n vdd 0 anicol_conveyor
xout vrefn rl dl ren 0 vdd 0 anicol_dac_out

.control
set num_threads=1
op
let vwin = v(vcl)
let vref = v(rl)
let iwin = -i(vrail)*1e6
let offset = (v(vcl) - v(rl))*1e3
set vwin = "$&vwin"
set vref = "$&vref"
set iwin = "$&iwin"
set offset = "$&offset"
alterparam en = 0
reset
op
let vkeep = v(vcl)
let ikeep = -i(vrail)*1e9
let keep_offset = (v(vcl) - $vref)*1e3
echo "vcl_window_v = $vwin"
echo "vcl_keeper_v = $&vkeep"
echo "rl_at_iref_v = $vref"
echo "vcl_window_minus_rl_mv = $offset"
echo "vcl_keeper_minus_rl_mv = $&keep_offset"
echo "rail_current_window_ua = $iwin"
echo "keeper_current_na = $&ikeep"
.endc
.end
