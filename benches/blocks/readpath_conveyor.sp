readpath_conveyor: saturation margin of the conveyors and the reference leg in a settled read, real DAC core
.include ../../spice/anicol_inv.sp
.include ../../spice/anicol_nand2.sp
.include ../../spice/anicol_cell.sp
.include ../../spice/anicol_colmux.sp
.include ../../spice/anicol_conveyor.sp
.include ../../spice/anicol_dac_core.sp
.include ../../spice/anicol_dac_out.sp
.param vdd=1.2
.param stored=1

* A settled read with the window held open: the cell on BL through the mux into the conveyor,
* the reference leg and bleeds at code 8 from the DAC core. The cell holds 1 or 0 by its
* node sets, and 15 idle cells leak on the line.
vdd vdd 0 {vdd}
vss vss 0 0
vren ren 0 {vdd}
vren_n ren_n 0 0
vcode3 code3 0 {vdd}
vwl wl 0 {vdd}

xcell bl blb wl vdd vss anicol_cell
.subckt idle15 BL BLB VDD VSS
xc1 BL BLB VSS VDD VSS anicol_cell
xc2 BL BLB VSS VDD VSS anicol_cell
xc3 BL BLB VSS VDD VSS anicol_cell
xc4 BL BLB VSS VDD VSS anicol_cell
xc5 BL BLB VSS VDD VSS anicol_cell
xc6 BL BLB VSS VDD VSS anicol_cell
xc7 BL BLB VSS VDD VSS anicol_cell
xc8 BL BLB VSS VDD VSS anicol_cell
xc9 BL BLB VSS VDD VSS anicol_cell
xc10 BL BLB VSS VDD VSS anicol_cell
xc11 BL BLB VSS VDD VSS anicol_cell
xc12 BL BLB VSS VDD VSS anicol_cell
xc13 BL BLB VSS VDD VSS anicol_cell
xc14 BL BLB VSS VDD VSS anicol_cell
xc15 BL BLB VSS VDD VSS anicol_cell
.nodeset v(xc1.bit)=0 v(xc2.bit)=0 v(xc3.bit)=0 v(xc4.bit)=0 v(xc5.bit)=0 v(xc6.bit)=0 v(xc7.bit)=0
.nodeset v(xc8.bit)=0 v(xc9.bit)=0 v(xc10.bit)=0 v(xc11.bit)=0 v(xc12.bit)=0 v(xc13.bit)=0
.nodeset v(xc14.bit)=0 v(xc15.bit)=0
.ends idle15
xidle bl blb vdd vss idle15
rblb blb vcl 1k
vvcl vcl 0 {vdd/2}
.nodeset v(xcell.bit)={vdd*stored} v(xcell.bitb)={vdd*(1-stored)}

xmux bl blb vss vss vss vss vss vss rbl dl dlb vdd vss vss vss vss vdd vdd vdd vss vdd vdd vss anicol_colmux
crbl rbl vss 9f
xconv dl rl out outr ren_n vdd vss anicol_conveyor
xcore vss vss vss code3 ren ren_n vrefn vdd vss anicol_dac_core
xout vrefn rl dl ren vss vdd vss anicol_dac_out
xout1 vrefn rl1 dl1 vss vss vdd vss anicol_dac_out
xout2 vrefn rl2 dl2 vss vss vdd vss anicol_dac_out
xout3 vrefn rl3 dl3 vss vss vdd vss anicol_dac_out

.control
set num_threads=1
let worst = 1e6
foreach state 1 0
  alterparam stored = $state
  reset
  op
  let conv = (v(xconv.cd) - v(dl) - @n.xconv.xcell.nsg13_lv_nmos[vdss])*1e3
  let convr = (v(xconv.cdr) - v(rl) - @n.xconv.xref.nsg13_lv_nmos[vdss])*1e3
  let leg = (v(xout.ld) - @n.xout.xleg.nsg13_lv_nmos[vdss])*1e3
  let held = v(xcell.bit) - v(xcell.bitb)
  echo "conveyor_margin_mv_stored$state = $&conv"
  echo "reference_conveyor_margin_mv_stored$state = $&convr"
  echo "reference_leg_margin_mv_stored$state = $&leg"
  echo "cell_state_v_stored$state = $&held"
  let drop_header = (v(vdd) - v(xconv.hd))*1e3
  let drop_load = (v(xconv.hd) - v(out))*1e3
  let drop_switch = (v(out) - v(xconv.cd))*1e3
  let icell = -@n.xconv.xcell.nsg13_lv_nmos[ids]*1e6
  echo "drops_header_load_switch_mv_stored$state = $&drop_header $&drop_load $&drop_switch"
  echo "conveyor_current_ua_stored$state = $&icell"
  echo "dl_v_stored$state = $&v(dl)"
  if conv < worst
    let worst = conv
  end
  if convr < worst
    let worst = convr
  end
end
echo "conveyor_margin_mv = $&worst"
.endc
.end
