* ============================================================================
* henspan_lib.sp -- blocks of the henspan macro
* ============================================================================
.include pa_drv.sp
.include pa_ist.sp
.include pa_out.sp
.include pa_onet.sp
.include pa_bias.sp
.include pa_dac.sp
.include pa_cmp.sp
.include trim_logic.sp
