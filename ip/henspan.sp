* ============================================================================
* henspan.sp -- henspan macro top level
* ============================================================================
* Included by the benches, never listed as a cell, so that a drawn block's
* extracted netlist replaces its schematic. The blocks come from henspan_lib.sp.

.subckt henspan rfin_p rfin_n rfout vcc vdd gnd iref itrim tclk trst_n tstart
+ fuse4 fuse3 fuse2 fuse1 fuse0 fuse_valid code4 code3 code2 code1 code0 done

* ---- RF chain ---------------------------------------------------------------
xdrv  rfin_p rfin_n dc_p dc_n vb_drv gnd                 pa_drv
xist  dc_p dc_n ob_p ob_n vcc vb_out gnd                 pa_ist
xout  ob_p ob_n oc_p oc_n vb_out itrim trim_on vdd gnd   pa_out
xonet oc_p oc_n rfout vcc gnd                            pa_onet

* ---- bias and trim ----------------------------------------------------------
xbias iref dac_bias vb_out vb_drv vdd gnd               pa_bias
xdac  code4 code3 code2 code1 code0 trim_on dac_bias vb_out vdd gnd pa_dac
xcmp  itrim vcc trim_on cmp vdd gnd                      pa_cmp

* ---- search logic -----------------------------------------------------------
xlogic tclk trst_n tstart cmp fuse4 fuse3 fuse2 fuse1 fuse0 fuse_valid
+ code4 code3 code2 code1 code0 done trim_on vdd gnd trim_logic

.ends henspan
