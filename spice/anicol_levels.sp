* Anicol blocks above the leaf cells, in the order that they build on each other
.include anicol_delay.sp
.include anicol_dff.sp
.include anicol_dffs.sp
.include anicol_pwr.sp
.include anicol_sync.sp
.include anicol_latch.sp
.include anicol_wdrv.sp
.include anicol_restore.sp
.include anicol_dac_core.sp
.include anicol_vcl_gen.sp
.include anicol_rowdec.sp
.include anicol_control.sp
.include anicol_fsm.sp
.include anicol_array.sp
.include anicol_periphery.sp
.include anicol_slice.sp
.include anicol.sp
