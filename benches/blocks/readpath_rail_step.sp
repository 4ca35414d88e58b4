readpath_rail_step: clamp rail start-up from 0 V and its answer to charge steps, with the real DAC core
.lib cornerMOSlv.lib mos_tt
.include ../../spice/anicol_inv.sp
.include ../../spice/anicol_nand2.sp
.include ../../spice/anicol_dac_core.sp
.include ../../spice/anicol_vcl_gen.sp
.param vdd=1.2

* Clock of 10 ns with the rail window open for the first 5.5 ns of each cycle, as the control makes
* it. The DAC core sits at code 8 with REN held, so VREFN is settled. VCL starts at 0 V, as in the
* whole-macro benches, and must reach its level before reset release at 45 ns.
vdd vdd 0 {vdd}
vrail vdd_rail 0 {vdd}
vpd_n pd_n 0 {vdd}
vren ren 0 {vdd}
vren_n ren_n 0 0
vcode3 code3 0 {vdd}
xcore 0 0 0 code3 ren ren_n vrefn vdd 0 anicol_dac_core
ven_in en_in 0 pulse(0 {vdd} 5.5n 0.1n 0.1n 4.4n 10n)
xen en_in vcl_en vdd 0 anicol_inv wn=1.2u wp=1.6u
xrail vcl vrefn vcl_en pd_n vdd_rail 0 anicol_vcl_gen

* the lines on the rail: four slices of ten bitlines and three data lines at about 35 fF (estimate)
cline vcl 0 1.8p

* charge steps of 100 fC, 1 ns after the window opens: into the rail at 101 ns, out of it at 131 ns
istep_up 0 vcl pwl(0 0 101n 0 101.05n 100u 102n 100u 102.05n 0)
istep_down vcl 0 pwl(0 0 131n 0 131.05n 100u 132n 100u 132.05n 0)

.control
set num_threads=1
save vcl vcl_en
tran 10p 140n uic
rusage totiter

* level at the end of the window before each step
meas tran level_up find vcl at=100.9n
meas tran level_down find vcl at=130.9n

* start-up: last time before 100 ns that VCL is more than 5 mV from its level
let err = abs(vcl - level_up)
meas tran t_settle when err=5e-3 fall=last to=100.9n
let startup = t_settle*1e9

* step into the rail: peak, what is left at the end of the window, and the swing past the level
meas tran peak_up max vcl from=101n to=105.4n
meas tran end_up find vcl at=105.4n
meas tran under_up min vcl from=102n to=105.4n
let up_peak_mv = (peak_up - level_up)*1e3
let up_left_mv = (end_up - level_up)*1e3
let up_overshoot_mv = (level_up - under_up)*1e3

* step out of the rail
meas tran peak_down min vcl from=131n to=135.4n
meas tran end_down find vcl at=135.4n
meas tran over_down max vcl from=132n to=135.4n
let down_peak_mv = (level_down - peak_down)*1e3
let down_left_mv = (level_down - end_down)*1e3
let down_overshoot_mv = (over_down - level_down)*1e3

let left = abs(up_left_mv)
if abs(down_left_mv) > left
  let left = abs(down_left_mv)
end
let overshoot = up_overshoot_mv
if down_overshoot_mv > overshoot
  let overshoot = down_overshoot_mv
end

echo "vcl_level_v = $&level_up"
echo "startup_ns = $&startup"
echo "step_in_peak_mv = $&up_peak_mv"
echo "step_out_peak_mv = $&down_peak_mv"
echo "step_in_left_mv = $&up_left_mv"
echo "step_out_left_mv = $&down_left_mv"
echo "step_left_mv = $&left"
echo "step_overshoot_mv = $&overshoot"
.endc
.end
