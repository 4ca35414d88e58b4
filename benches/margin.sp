* Anicol sense margin: slice 0 with mismatch, calibrated by its own search, then each cell's read current
.include ../spice/anicol_levels.sp
.include generated/margin_stim.sp
.include generated/margin_ic.sp
.include generated/margin_probes.sp

* Slice 0 with the blocks that serve it, wired as in the macro. The array and its periphery are
* placed apart so that the cell-current points below can reach the bitlines.
.subckt anicol_margin CLK RST_N CS WE A0 A1 A2 A3 A4 A5 D0 D1 D2 D3 Q0 DONE CODE0 CODE1 CODE2 CODE3
+ FORCE_BL FORCE_WL0 FORCE_WL1 FORCE_WL2 FORCE_WL3 FORCE_WL4 FORCE_WL5 FORCE_WL6 FORCE_WL7
+ FORCE_WL8 FORCE_WL9 FORCE_WL10 FORCE_WL11 FORCE_WL12 FORCE_WL13 FORCE_WL14 FORCE_WL15 VCL VDD VSS
xpwr VSS PD_N VDDP VDD VSS anicol_pwr
xsync CLK RST_N VSS DONE_RAW RST_S WL_CLAMP DONE VDD VSS anicol_sync
xfsm CLK RST_S Q0 VSS VSS VSS VSS VSS CODE0 CODE1 CODE2 CODE3 CAL RCELL0 RCELL1
+ DONE_RAW VDDP VSS anicol_fsm
xcontrol CLK CS WE A0 A1 A2 A3 A4 A5 D0 D1 D2 D3 DONE CAL RCELL0 RCELL1 RST_S RA0 RA1 RA2 RA3
+ CSEL0 CSEL1 CSEL2 CSEL3 CSEL_N0 CSEL_N1 CSEL_N2 CSEL_N3 RSEL RSEL_N RWL1_0 RWL1_1 RWL1_2 RWL1_3 RWL0
+ WD0 WD1 WD2 WD3 REN REN_N WL_EN SAE WDEN EQ_N RESTORE VCL_EN CALLEG VDDP VSS anicol_control
xrowdec RA0 RA1 RA2 RA3 WL_EN WL_CLAMP WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12
+ WL13 WL14 WL15 VDDP VDD VSS anicol_rowdec
xdac CODE0 CODE1 CODE2 CODE3 REN REN_N VREFN VDDP VSS anicol_dac_core
xvcl VCL VREFN VCL_EN PD_N VDDP VSS anicol_vcl_gen
xarray BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11
+ WL12 WL13 WL14 WL15 RBL RBLB RWL1_0 RWL1_1 RWL1_2 RWL1_3 RWL0 VDD VSS anicol_array
xperiphery BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 RBL RBLB
+ CSEL0 CSEL1 CSEL2 CSEL3 CSEL_N0 CSEL_N1 CSEL_N2 CSEL_N3 RSEL RSEL_N RESTORE EQ_N REN REN_N WDEN
+ WD0 SAE Q0 VREFN CALLEG VCL VDDP VSS anicol_periphery

* the other three slices' gate load on the shared lines (estimates from device gate areas)
cl_csel0 CSEL0 VSS 225f
cl_csel1 CSEL1 VSS 225f
cl_csel2 CSEL2 VSS 225f
cl_csel3 CSEL3 VSS 225f
cl_csel_n0 CSEL_N0 VSS 18f
cl_csel_n1 CSEL_N1 VSS 18f
cl_csel_n2 CSEL_N2 VSS 18f
cl_csel_n3 CSEL_N3 VSS 18f
cl_ren_n REN_N VSS 15f
cl_ren REN VSS 10f
cl_vrefn VREFN VSS 120f
cl_vcl VCL VSS 30f

* Cell-current points, after the search and the reads, with the clock stopped: both bitlines of
* every column are held at the clamp rail's level and one wordline at a time is driven high. These
* resistors stay open (1 Tohm) until then, so they take no part in the search or the reads. BLB is
* held too, because a cell holding 0 would otherwise draw its current from the rail through the
* restore switches and pull the rail down.
rforce_bl0 FORCE_BL BL0 r='time > tforce ? 1 : 1e12'
rforce_bl1 FORCE_BL BL1 r='time > tforce ? 1 : 1e12'
rforce_bl2 FORCE_BL BL2 r='time > tforce ? 1 : 1e12'
rforce_bl3 FORCE_BL BL3 r='time > tforce ? 1 : 1e12'
rforce_blb0 FORCE_BL BLB0 r='time > tforce ? 1 : 1e12'
rforce_blb1 FORCE_BL BLB1 r='time > tforce ? 1 : 1e12'
rforce_blb2 FORCE_BL BLB2 r='time > tforce ? 1 : 1e12'
rforce_blb3 FORCE_BL BLB3 r='time > tforce ? 1 : 1e12'
rforce_wl0 FORCE_WL0 WL0 r='time > tforce ? 1 : 1e12'
rforce_wl1 FORCE_WL1 WL1 r='time > tforce ? 1 : 1e12'
rforce_wl2 FORCE_WL2 WL2 r='time > tforce ? 1 : 1e12'
rforce_wl3 FORCE_WL3 WL3 r='time > tforce ? 1 : 1e12'
rforce_wl4 FORCE_WL4 WL4 r='time > tforce ? 1 : 1e12'
rforce_wl5 FORCE_WL5 WL5 r='time > tforce ? 1 : 1e12'
rforce_wl6 FORCE_WL6 WL6 r='time > tforce ? 1 : 1e12'
rforce_wl7 FORCE_WL7 WL7 r='time > tforce ? 1 : 1e12'
rforce_wl8 FORCE_WL8 WL8 r='time > tforce ? 1 : 1e12'
rforce_wl9 FORCE_WL9 WL9 r='time > tforce ? 1 : 1e12'
rforce_wl10 FORCE_WL10 WL10 r='time > tforce ? 1 : 1e12'
rforce_wl11 FORCE_WL11 WL11 r='time > tforce ? 1 : 1e12'
rforce_wl12 FORCE_WL12 WL12 r='time > tforce ? 1 : 1e12'
rforce_wl13 FORCE_WL13 WL13 r='time > tforce ? 1 : 1e12'
rforce_wl14 FORCE_WL14 WL14 r='time > tforce ? 1 : 1e12'
rforce_wl15 FORCE_WL15 WL15 r='time > tforce ? 1 : 1e12'
.ends anicol_margin

vdd VDD 0 {vdd}
vss VSS 0 0
xdut CLK RST_N CS WE A0 A1 A2 A3 A4 A5 D0 D1 D2 D3 Q0 DONE CODE0 CODE1 CODE2 CODE3
+ force_bl force_wl0 force_wl1 force_wl2 force_wl3 force_wl4 force_wl5 force_wl6 force_wl7
+ force_wl8 force_wl9 force_wl10 force_wl11 force_wl12 force_wl13 force_wl14 force_wl15 vcl_copy
+ VDD VSS anicol_margin

* The bitlines' level is the rail's, sampled 5 ns before the points start and held there.
esample vcl_sample 0 vcl_copy 0 1
rsample vcl_sample vcl_held r='time > tforce - 5n ? 1e12 : 1k'
chold vcl_held 0 1p
eforce_bl force_bl 0 vcl_held 0 1

cq0 Q0 0 20f
cdone DONE 0 20f
ccode0 CODE0 0 20f
ccode1 CODE1 0 20f
ccode2 CODE2 0 20f
ccode3 CODE3 0 20f

.control
save $probes
run
set wr_singlescale
set wr_vecnames
wrdata margin.dat $probes
quit
.endc
.end
