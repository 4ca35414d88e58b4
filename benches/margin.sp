* Anicol sense margin: slice 0 with mismatch, calibrated by its own search and read, then each cell's read current
.include ../spice/anicol_levels.sp
.include generated/margin_stim.sp
.include generated/margin_ic.sp
.include generated/margin_probes.sp
.include generated/margin_array.sp

* cut = 0 is the slice as in the macro, for the transient. cut = 1 keeps the array alone, with its
* wordlines and bitlines on the sources below, for the current points after it.
* The read row and the replica column are placed ahead of the .if so that they draw their mismatch
* first in either netlist. ngspice draws agauss for the devices of both branches of a .if, the
* branch not taken included, and the reset after alterparam seeds again from the deck's seed, so a
* cell inside the branches would see another sample in the current points than in the transient.
* The other 15 rows never open in the transient, whose reads and compares use row 0 and the replica
* column, so it carries them as their load on the bitlines, and only the current points hold their
* cells (benches/generated/margin_array.sp). That takes 360 of the transient's MOSFETs out.
.param cut=0 vbl=0

.subckt anicol_margin CLK RST_N CS WE A0 A1 A2 A3 A4 A5 D0 D1 D2 D3 Q0 DONE CODE0 CODE1 CODE2 CODE3
+ AWL0 AWL1 AWL2 AWL3 AWL4 AWL5 AWL6 AWL7 AWL8 AWL9 AWL10 AWL11 AWL12 AWL13 AWL14 AWL15
+ ABL0 ABL1 ABL2 ABL3 VDD VSS
xarray BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 WL0
+ RBL RBLB RWL1_0 RWL1_1 RWL1_2 RWL1_3 RWL0 VDD VSS margin_array

.if (cut == 0)

* rows 1 to 15, closed throughout, as junction load
xrows_load BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 VSS margin_rows_load

* the blocks that serve slice 0, wired as in the macro
xperiphery BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 RBL RBLB
+ CSEL0 CSEL1 CSEL2 CSEL3 CSEL_N0 CSEL_N1 CSEL_N2 CSEL_N3 RSEL RSEL_N RESTORE EQ_N REN REN_N WDEN
+ WD0 SAE Q0 VREFN CALLEG VCL VDDP VSS anicol_periphery
xhold BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11
+ WL12 WL13 WL14 WL15 CSEL_N0 CSEL_N1 CSEL_N2 CSEL_N3 RESTORE WDEN VDDP VSS anicol_hold
xpwr VSS PD_N VDDP VDD VSS anicol_pwr
xsync CLK RST_N VSS DONE_RAW RST_S WL_CLAMP DONE VDD VSS anicol_sync
xfsm CLK RST_S Q0 VSS VSS VSS VSS VSS CODE0 CODE1 CODE2 CODE3 CAL RCELL0 RCELL1
+ DONE_RAW VDDP VSS anicol_fsm
xcontrol CLK CS WE A0 A1 A2 A3 A4 A5 D0 D1 D2 D3 DONE CAL RCELL0 RCELL1 RST_S RA0 RA1 RA2 RA3
+ CSEL0 CSEL1 CSEL2 CSEL3 CSEL_N0 CSEL_N1 CSEL_N2 CSEL_N3 RSEL RSEL_N RWL1_0 RWL1_1 RWL1_2 RWL1_3 RWL0
+ WD0 WD1 WD2 WD3 REN REN_N WL_EN SAE WDEN EQ_N RESTORE VCL_EN CALLEG CALRUN VDDP VSS anicol_control
xrowdec RA0 RA1 RA2 RA3 WL_EN WL_CLAMP
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDDP VDD VSS anicol_rowdec
xdac CODE0 CODE1 CODE2 CODE3 REN REN_N CALRUN VREFN VDDP VSS anicol_dac_core
xvcl VCL VREFN VCL_EN PD_N VDDP VSS anicol_vcl_gen

* the other three slices on the shared lines, gate areas plus the macro's wire estimates
cl_csel0 CSEL0 VSS 241f
cl_csel1 CSEL1 VSS 241f
cl_csel2 CSEL2 VSS 241f
cl_csel3 CSEL3 VSS 241f
cl_csel_n0 CSEL_N0 VSS 34f
cl_csel_n1 CSEL_N1 VSS 34f
cl_csel_n2 CSEL_N2 VSS 34f
cl_csel_n3 CSEL_N3 VSS 34f
cl_ren_n REN_N VSS 35f
cl_ren REN VSS 26f
cl_sae SAE VSS 16f
cl_restore RESTORE VSS 16f
cl_eq_n EQ_N VSS 16f
cl_vrefn VREFN VSS 136f
cl_vcl VCL VSS 46f
cl_wl0 WL0 VSS 12f
cl_wl1 WL1 VSS 12f
cl_wl2 WL2 VSS 12f
cl_wl3 WL3 VSS 12f
cl_wl4 WL4 VSS 12f
cl_wl5 WL5 VSS 12f
cl_wl6 WL6 VSS 12f
cl_wl7 WL7 VSS 12f
cl_wl8 WL8 VSS 12f
cl_wl9 WL9 VSS 12f
cl_wl10 WL10 VSS 12f
cl_wl11 WL11 VSS 12f
cl_wl12 WL12 VSS 12f
cl_wl13 WL13 VSS 12f
cl_wl14 WL14 VSS 12f
cl_wl15 WL15 VSS 12f

.else

* rows 1 to 15 as replica cells holding the pattern
xrows BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3
+ WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS margin_rows

* the array alone: BL and WL on the pins, the replica rows off, BLB and the replica column floating
vpin_bl0 BL0 ABL0 0
vpin_bl1 BL1 ABL1 0
vpin_bl2 BL2 ABL2 0
vpin_bl3 BL3 ABL3 0
vpin_wl0 WL0 AWL0 0
vpin_wl1 WL1 AWL1 0
vpin_wl2 WL2 AWL2 0
vpin_wl3 WL3 AWL3 0
vpin_wl4 WL4 AWL4 0
vpin_wl5 WL5 AWL5 0
vpin_wl6 WL6 AWL6 0
vpin_wl7 WL7 AWL7 0
vpin_wl8 WL8 AWL8 0
vpin_wl9 WL9 AWL9 0
vpin_wl10 WL10 AWL10 0
vpin_wl11 WL11 AWL11 0
vpin_wl12 WL12 AWL12 0
vpin_wl13 WL13 AWL13 0
vpin_wl14 WL14 AWL14 0
vpin_wl15 WL15 AWL15 0
vpin_rwl1_0 RWL1_0 VSS 0
vpin_rwl1_1 RWL1_1 VSS 0
vpin_rwl1_2 RWL1_2 VSS 0
vpin_rwl1_3 RWL1_3 VSS 0
vpin_rwl0 RWL0 VSS 0
rtie_q0 Q0 VSS 1meg
rtie_done DONE VSS 1meg
rtie_code0 CODE0 VSS 1meg
rtie_code1 CODE1 VSS 1meg
rtie_code2 CODE2 VSS 1meg
rtie_code3 CODE3 VSS 1meg

.endif
.ends anicol_margin

vdd VDD 0 {vdd}
vss VSS 0 0
xdut CLK RST_N CS WE A0 A1 A2 A3 A4 A5 D0 D1 D2 D3 Q0 DONE CODE0 CODE1 CODE2 CODE3
+ awl0 awl1 awl2 awl3 awl4 awl5 awl6 awl7 awl8 awl9 awl10 awl11 awl12 awl13 awl14 awl15
+ abl0 abl1 abl2 abl3 VDD VSS anicol_margin

* current point sources: the wordlines, and BL at the clamp level
vforce_wl0 awl0 0 0
vforce_wl1 awl1 0 0
vforce_wl2 awl2 0 0
vforce_wl3 awl3 0 0
vforce_wl4 awl4 0 0
vforce_wl5 awl5 0 0
vforce_wl6 awl6 0 0
vforce_wl7 awl7 0 0
vforce_wl8 awl8 0 0
vforce_wl9 awl9 0 0
vforce_wl10 awl10 0 0
vforce_wl11 awl11 0 0
vforce_wl12 awl12 0 0
vforce_wl13 awl13 0 0
vforce_wl14 awl14 0 0
vforce_wl15 awl15 0 0
vforce_bl0 abl0 0 {vbl}
vforce_bl1 abl1 0 {vbl}
vforce_bl2 abl2 0 {vbl}
vforce_bl3 abl3 0 {vbl}

cq0 Q0 0 20f
cdone DONE 0 20f
ccode0 CODE0 0 20f
ccode1 CODE1 0 20f
ccode2 CODE2 0 20f
ccode3 CODE3 0 20f

.control
set num_threads=1
save $probes
run
rusage totiter
rusage time
set wr_singlescale
set wr_vecnames
wrdata margin.dat $probes
meas tran clamp_level find v(xdut.vcl) at=$level_time
meas tran supply find v(vdd) at=$level_time

* current points, one operating point a row; a stored 1 sinks current from BL, so it reads positive
set level = "$&clamp_level"
set supply = "$&supply"
alterparam cut = 1
alterparam vbl = $level
reset
echo "row bl0 bl1 bl2 bl3" > cell_currents.txt
foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alter vforce_wl$row dc = $supply
  op
  let i0 = -vforce_bl0#branch
  let i1 = -vforce_bl1#branch
  let i2 = -vforce_bl2#branch
  let i3 = -vforce_bl3#branch
  echo "$row $&i0 $&i1 $&i2 $&i3" >> cell_currents.txt
  alter vforce_wl$row dc = 0
end
quit
.endc
.end
