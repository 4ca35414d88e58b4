* Anicol 64 x 4 SRAM macro

.subckt anicol CLK RST_N CS WE A0 A1 A2 A3 A4 A5 D0 D1 D2 D3 PD TRIM_OVR TRIM0 TRIM1 TRIM2 TRIM3
+ Q0 Q1 Q2 Q3 DONE CODE0 CODE1 CODE2 CODE3 VDD VSS

* always-on side: header, reset synchroniser, DONE gate
xpwr PD PD_N VDDP VDD VSS anicol_pwr
xsync CLK RST_N PD DONE_RAW RST_S WL_CLAMP DONE VDD VSS anicol_sync

* calibration and access control
xfsm CLK RST_S Q0 TRIM_OVR TRIM0 TRIM1 TRIM2 TRIM3 CODE0 CODE1 CODE2 CODE3 CAL RCELL0 RCELL1
+ DONE_RAW VDDP_FSM VSS anicol_fsm
xcontrol CLK CS WE A0 A1 A2 A3 A4 A5 D0 D1 D2 D3 DONE CAL RCELL0 RCELL1 RST_S RA0 RA1 RA2 RA3
+ CSEL0 CSEL1 CSEL2 CSEL3 CSEL_N0 CSEL_N1 CSEL_N2 CSEL_N3 RSEL RSEL_N RWL1_0 RWL1_1 RWL1_2 RWL1_3 RWL0
+ WD0 WD1 WD2 WD3 REN REN_N WL_EN SAE WDEN EQ_N RESTORE VCL_EN CALLEG CALRUN VDDP_CONTROL VSS anicol_control

* rows
xrowdec RA0 RA1 RA2 RA3 WL_EN WL_CLAMP WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12
+ WL13 WL14 WL15 VDDP_ROWS VDD VSS anicol_rowdec

* shared reference and clamp rail
xdac CODE0 CODE1 CODE2 CODE3 REN REN_N CALRUN VREFN VDDP_REFERENCE VSS anicol_dac_core
xvcl VCL VREFN VCL_EN PD_N VDDP_REFERENCE VSS anicol_vcl_gen

* bit slices; slice 0 carries the calibration path
xslice0 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ RWL1_0 RWL1_1 RWL1_2 RWL1_3 RWL0 CSEL0 CSEL1 CSEL2 CSEL3 CSEL_N0 CSEL_N1 CSEL_N2 CSEL_N3
+ RSEL RSEL_N RESTORE EQ_N REN REN_N WDEN WD0 SAE Q0 VREFN CALLEG VCL VDD VDDP_SLICES VSS anicol_slice
xslice1 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ VSS VSS VSS VSS VSS CSEL0 CSEL1 CSEL2 CSEL3 CSEL_N0 CSEL_N1 CSEL_N2 CSEL_N3
+ VSS VDDP RESTORE EQ_N REN REN_N WDEN WD1 SAE Q1 VREFN VSS VCL VDD VDDP_SLICES VSS anicol_slice
xslice2 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ VSS VSS VSS VSS VSS CSEL0 CSEL1 CSEL2 CSEL3 CSEL_N0 CSEL_N1 CSEL_N2 CSEL_N3
+ VSS VDDP RESTORE EQ_N REN REN_N WDEN WD2 SAE Q2 VREFN VSS VCL VDD VDDP_SLICES VSS anicol_slice
xslice3 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ VSS VSS VSS VSS VSS CSEL0 CSEL1 CSEL2 CSEL3 CSEL_N0 CSEL_N1 CSEL_N2 CSEL_N3
+ VSS VDDP RESTORE EQ_N REN REN_N WDEN WD3 SAE Q3 VREFN VSS VCL VDD VDDP_SLICES VSS anicol_slice

* wire estimates: lines that run across the four slices, about 80 um each
cw_ren REN VSS 16f
cw_ren_n REN_N VSS 16f
cw_sae SAE VSS 16f
cw_wden WDEN VSS 16f
cw_eq_n EQ_N VSS 16f
cw_restore RESTORE VSS 16f
cw_csel0 CSEL0 VSS 16f
cw_csel1 CSEL1 VSS 16f
cw_csel2 CSEL2 VSS 16f
cw_csel3 CSEL3 VSS 16f
cw_csel_n0 CSEL_N0 VSS 16f
cw_csel_n1 CSEL_N1 VSS 16f
cw_csel_n2 CSEL_N2 VSS 16f
cw_csel_n3 CSEL_N3 VSS 16f
cw_vrefn VREFN VSS 16f
cw_vcl VCL VSS 16f

* supply meters, 0 V, for the energy split by block
vmeter_control VDDP VDDP_CONTROL 0
vmeter_fsm VDDP VDDP_FSM 0
vmeter_rows VDDP VDDP_ROWS 0
vmeter_reference VDDP VDDP_REFERENCE 0
vmeter_slices VDDP VDDP_SLICES 0

.ends anicol
