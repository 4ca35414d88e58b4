readpath_conveyor: saturation margin of the conveyors and the reference leg in a settled read, real DAC core
.lib cornerMOSlv.lib mos_tt
.include ../../spice/anicol_inv.sp
.include ../../spice/anicol_nand2.sp
.include ../../spice/anicol_nor2.sp
.include ../../spice/anicol_cell.sp
.include ../../spice/anicol_colmux.sp
.include ../../spice/anicol_conveyor.sp
.include ../../spice/anicol_dac_core.sp
.include ../../spice/anicol_dac_out.sp
.param vdd=1.2
.param stored=1

* A read with the window held open for 4 ns: the cell on BL through the mux into the conveyor,
* the reference leg and bleeds at code 8 from the DAC core. The cells start from their initial
* conditions, because an operating point can leave a cell in either state, and 15 idle cells leak
* on the line. A cell that ends in the wrong state leaves the margin unprinted, so its row fails.
vdd vdd 0 {vdd}
vss vss 0 0
vren ren 0 {vdd}
vren_n ren_n 0 0
vcode3 code3 0 {vdd}
vwl wl 0 {vdd}

xcell bl blb wl vdd vss anicol_cell
.subckt idle15 BL BLB VDD VSS vdd=1.2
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
.ic v(xc1.bit)=0 v(xc2.bit)=0 v(xc3.bit)=0 v(xc4.bit)=0 v(xc5.bit)=0 v(xc6.bit)=0 v(xc7.bit)=0
.ic v(xc8.bit)=0 v(xc9.bit)=0 v(xc10.bit)=0 v(xc11.bit)=0 v(xc12.bit)=0 v(xc13.bit)=0
.ic v(xc14.bit)=0 v(xc15.bit)=0
.ic v(xc1.bitb)={vdd} v(xc2.bitb)={vdd} v(xc3.bitb)={vdd} v(xc4.bitb)={vdd} v(xc5.bitb)={vdd}
.ic v(xc6.bitb)={vdd} v(xc7.bitb)={vdd} v(xc8.bitb)={vdd} v(xc9.bitb)={vdd} v(xc10.bitb)={vdd}
.ic v(xc11.bitb)={vdd} v(xc12.bitb)={vdd} v(xc13.bitb)={vdd} v(xc14.bitb)={vdd} v(xc15.bitb)={vdd}
.ends idle15
xidle bl blb vdd vss idle15 vdd={vdd}
rblb blb vcl 1k
vvcl vcl 0 {vdd/2}
.ic v(xcell.bit)={vdd*stored} v(xcell.bitb)={vdd*(1-stored)}

xmux bl blb vss vss vss vss vss vss rbl dl dlb vdd vss vss vss vss vdd vdd vdd vss vdd vdd vss anicol_colmux
crbl rbl vss 9f
xconv dl rl out outr ren_n vdd vss anicol_conveyor
xcore vss vss vss code3 ren ren_n vss vrefn vdd vss anicol_dac_core
xout vrefn rl dl ren vss vdd vss anicol_dac_out
xout1 vrefn rl1 dl1 vss vss vdd vss anicol_dac_out
xout2 vrefn rl2 dl2 vss vss vdd vss anicol_dac_out
xout3 vrefn rl3 dl3 vss vss vdd vss anicol_dac_out

.control
set num_threads=1
let worst = 1e6
let flipped = 0
foreach state 1 0
  alterparam stored = $state
  reset
  save dl rl out xconv.cd xconv.cdr xconv.hd vdd xout.ld xcell.bit xcell.bitb @n.xconv.xcell.nsg13_lv_nmos[vdss] @n.xconv.xref.nsg13_lv_nmos[vdss] @n.xout.xleg.nsg13_lv_nmos[vdss] @n.xconv.xcell.nsg13_lv_nmos[ids]
  tran 5p 4n
  meas tran vcd find xconv.cd at=3.99n
  meas tran vcdr find xconv.cdr at=3.99n
  meas tran vdl find dl at=3.99n
  meas tran vrl find rl at=3.99n
  meas tran vld find xout.ld at=3.99n
  meas tran vhd find xconv.hd at=3.99n
  meas tran vout find out at=3.99n
  meas tran vdd_end find vdd at=3.99n
  meas tran vbit find xcell.bit at=3.99n
  meas tran vbitb find xcell.bitb at=3.99n
  meas tran sat_cell find @n.xconv.xcell.nsg13_lv_nmos[vdss] at=3.99n
  meas tran sat_ref find @n.xconv.xref.nsg13_lv_nmos[vdss] at=3.99n
  meas tran sat_leg find @n.xout.xleg.nsg13_lv_nmos[vdss] at=3.99n
  meas tran ids_cell find @n.xconv.xcell.nsg13_lv_nmos[ids] at=3.99n
  let conv = (vcd - vdl - sat_cell)*1e3
  let convr = (vcdr - vrl - sat_ref)*1e3
  let leg = (vld - sat_leg)*1e3
  let held = vbit - vbitb
  let drop_header = (vdd_end - vhd)*1e3
  let drop_load = (vhd - vout)*1e3
  let drop_switch = (vout - vcd)*1e3
  let icell = -ids_cell*1e6
  let dlv = vdl
  echo "conveyor_margin_mv_stored$state = $&conv"
  echo "reference_conveyor_margin_mv_stored$state = $&convr"
  echo "reference_leg_margin_mv_stored$state = $&leg"
  echo "cell_state_v_stored$state = $&held"
  echo "drops_header_load_switch_mv_stored$state = $&drop_header $&drop_load $&drop_switch"
  echo "conveyor_current_ua_stored$state = $&icell"
  echo "dl_v_stored$state = $&dlv"
  if $state = 1
    if held < 0.5
      let flipped = flipped + 1
    end
  else
    if held > -0.5
      let flipped = flipped + 1
    end
  end
  if conv < worst
    let worst = conv
  end
  if convr < worst
    let worst = convr
  end
end
echo "cells_flipped = $&flipped"
if flipped = 0
  echo "conveyor_margin_mv = $&worst"
end
.endc
.end
