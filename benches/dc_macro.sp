* ============================================================================
* dc_macro.sp -- the macro with idle search pins, for the DC decks
* ============================================================================
* Read in after dc_host.sp by the trim ratio and trim budget runs
* (trim_ratio.sp, model_trim.sp), which hold ITRIM themselves and set TSTART
* from their control blocks through vtstart.

* ---- tester: search pins idle ---------------------------------------------------
vtstart tstart_src 0 0
rtstart tstart_src tstart_pin 50
rtclk tclk_pin 0 50
rtrst trst_pin vdd_src 50
rvalid valid_pin 0 50

* ---- the macro and its RF terminations ---------------------------------------------
xdut rfin_p rfin_n rfout vcc_pin vdd_pin 0 iref_pin itrim_pin tclk_pin trst_pin tstart_pin
+ fuse4_pin fuse3_pin fuse2_pin fuse1_pin fuse0_pin valid_pin
+ code4_pin code3_pin code2_pin code1_pin code0_pin done_pin henspan

rrfp rfin_p 0 50
rrfn rfin_n 0 50
rload rfout 0 50
