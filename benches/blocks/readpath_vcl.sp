readpath_vcl: clamp rail level with the window on and with the keeper alone
.lib cornerMOSlv.lib mos_tt
.include ../../spice/anicol_inv.sp
.include ../../spice/anicol_nand2.sp
.include ../../spice/anicol_vcl_gen.sp
.include ../../spice/anicol_conveyor.sp
.param vdd=1.2
.param en=1.2
.options method=gear reltol=1e-4

* supplies, VREFN at its code-8 level from readpath_dac at tt
vdd vdd 0 {vdd}
vrail vdd_rail 0 {vdd}
vref vrefn 0 0.424
ven en 0 {en}
vpd pd_n 0 {vdd}

xrail vcl vrefn en pd_n vdd_rail 0 anicol_vcl_gen

* a reference conveyor carrying 21 uA (I_ref at code 8, tt) for comparison
iref rl 0 21u
vren_n ren_n 0 0
xconv dl rl out outr ren_n vdd 0 anicol_conveyor
idl dl 0 1n

.control
set num_threads=1
op
let vwin = v(vcl)
let vref = v(rl)
let iwin = -i(vrail)*1e6
set vwin = "$&vwin"
set vref = "$&vref"
set iwin = "$&iwin"
alterparam en = 0
reset
op
let vkeep = v(vcl)
let ikeep = -i(vrail)*1e9
echo "vcl_window = $vwin V"
echo "vcl_keeper = $&vkeep V"
echo "rl_at_iref = $vref V"
echo "rail_current_window = $iwin uA"
echo "keeper_current = $&ikeep nA"
.endc
.end
