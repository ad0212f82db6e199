* ============================================================================
* henspan.sp -- henspan macro top level
* ============================================================================
* Included by the benches, never listed as a cell, so that a drawn block's
* extracted netlist replaces its schematic. The blocks come from henspan_lib.sp.

* ---- output array buses, estimated --------------------------------------------
* Extraction gives capacitance only, so the inductance and resistance of the
* drawn output array (doc/layout.rst, section 4.4) are lumped here. The
* collector pair is TopMetal2, 9.64 um wide and 24.2 um centre to centre,
* over the device rows of a 182.5 um array whose collector edge faces pa_onet.
* The base pair is Metal4, 1.0 um wide and 3.3 um apart, in the middle band,
* fed from the array's bottom edge. A coupled pair has a loop inductance of
* (mu0/pi) ln(D/g) a unit length, with g = 0.2235 (w + t) the geometric mean
* distance of a strip (Grover, Inductance Calculations, chapters on geometric
* mean distances and parallel bars). A bus fed at its centre that delivers its
* current evenly along its length l acts as l/12 of line. Vias are the kit's
* 9 ohm a Via1 to Via4, 2.2 ohm a TopVia1 and 1.1 ohm a TopVia2.
*   collector  16.9 um feed + 182.5/12 um at 0.86 pH/um     27.6 pH loop, 13.8 pH a side
*   collector  one stack a pair, two vias a level, 23 ohm, 21 in parallel  1.1 ohm a side
*   base       16.9 um feed + 182.5/12 um at 0.92 pH/um     29.4 pH loop, 14.7 pH a side
*   base       bus 16.1 ohm / 12, feed 1.5 ohm, vias 15 ohm / 21         3.5 ohm a side
.subckt pa_out_bus ob_p ob_n oc_p oc_n qb_p qb_n qc_p qc_n
lqbp  ob_p   qbr_p  14.7p
lqbn  ob_n   qbr_n  14.7p
rqbp  qbr_p  qb_p   3.5
rqbn  qbr_n  qb_n   3.5
lqcp  qc_p   qcr_p  13.8p
lqcn  qc_n   qcr_n  13.8p
rqcp  qcr_p  oc_p   1.1
rqcn  qcr_n  oc_n   1.1
.ends pa_out_bus

* ---- emitter returns of the output array, estimated ---------------------------
* The output cells and the replica cells return on TopMetal1 straps of their
* own in the array's middle band, which meet only at the ground pin, so the
* replica's 6 mA turning off at DONE moves the output's emitters by the pin's
* share alone (30 uV, 0.04% of Iq). Each strap is fed at its centre and
* tapped evenly, so it acts as a twelfth of its end-to-end resistance, and
* the replica's is 2.8 times the output's, so both drop about 1 mV. The vias
* from each ballast to its strap (5 ohm a pair) are equal in the output, the
* replica and pa_bias's reference units, so they are left out here as they
* are in pa_bias's extraction.
*   output    TopMetal1, 2 x 2.30 um, 714 mohm end to end     59.5 mohm
*   replica   TopMetal1, 1.64 um, 2003 mohm end to end        167 mohm
*   pin       TopMetal2 pad metal                             5 mohm, shared
.subckt pa_out_return vee_out vee_rep gnd
rvo   vee_out  vee_pin  59.5m
rvr   vee_rep  vee_pin  167m
rvp   vee_pin  gnd      5m
.ends pa_out_return

.subckt henspan rfin_p rfin_n rfout vcc vdd gnd iref itrim tclk trst_n tstart
+ fuse4 fuse3 fuse2 fuse1 fuse0 fuse_valid code4 code3 code2 code1 code0 done

* ---- RF chain ---------------------------------------------------------------
xdrv  rfin_p rfin_n dc_p dc_n vb_drv gnd                 pa_drv
xist  dc_p dc_n ob_p ob_n vcc vb_out gnd                 pa_ist
xout  qb_p qb_n qc_p qc_n vb_out itrim trim_on vdd gnd vee_out vee_rep pa_out
xonet oc_p oc_n rfout vcc gnd                            pa_onet

xbus  ob_p ob_n oc_p oc_n qb_p qb_n qc_p qc_n            pa_out_bus

xret  vee_out vee_rep gnd                               pa_out_return

* ---- bias and trim ----------------------------------------------------------
xbias iref dac_bias vb_out vb_drv vdd gnd               pa_bias
xdac  code4 code3 code2 code1 code0 trim_on dac_bias vb_out vdd gnd pa_dac
xcmp  itrim vcc trim_on cmp vdd gnd                      pa_cmp

* ---- search logic -----------------------------------------------------------
xlogic tclk trst_n tstart cmp fuse4 fuse3 fuse2 fuse1 fuse0 fuse_valid
+ code4 code3 code2 code1 code0 done trim_on vdd gnd trim_logic

.ends henspan
