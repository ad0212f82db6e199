* ============================================================================
* henspan.sp -- henspan macro top level
* ============================================================================
* Included by the benches, never listed as a cell, so that a drawn block's
* extracted netlist replaces its schematic. The blocks come from henspan_lib.sp.

* ---- output array buses, estimated --------------------------------------------
* Extraction gives no inductance or resistance, so the buses of the output
* array are lumped here. These are estimates for the four-row, edge-fed array
* being drawn: 28 columns, the collector pair on TopMetal2 (15 um wide, 5 um
* apart) over the device rows, about 250 um long and fed at the centre of the
* edge facing pa_onet. A coupled pair has a loop inductance of (mu0/pi) ln(D/g)
* a unit length, with g = 0.2235 (w + t) the geometric mean distance of a
* strip (Grover, Inductance Calculations, chapters on geometric mean
* distances and parallel bars). A bus fed at its centre that delivers its
* current evenly along its length l acts as l/12 of line. The base values are
* the first drawing's, kept until the new base routing is estimated.
*   collector  17.5 um feed + 250/12 um at 0.64 pH/um    25 pH loop, 12.5 pH a side
*   base       first drawing, two rows in parallel        24 pH loop, 12 pH a side
*   base       Metal5 at 88 mohm/sq                        3.5 ohm a side
.subckt pa_out_bus ob_p ob_n oc_p oc_n qb_p qb_n qc_p qc_n
lqbp  ob_p   qbr_p  12p
lqbn  ob_n   qbr_n  12p
rqbp  qbr_p  qb_p   3.5
rqbn  qbr_n  qb_n   3.5
lqcp  qc_p   oc_p   12.5p
lqcn  qc_n   oc_n   12.5p
.ends pa_out_bus

* ---- emitter returns of the output array, estimated ---------------------------
* The output cells and the replica cells return on TopMetal2 straps of their
* own (11 mohm/sq), labelled on both rows, which the ground plane joins at the
* array's centre and which meet only at the ground pin. So the replica's 6 mA
* turning off at DONE moves the output's emitters by the pin's share alone
* (30 uV, 0.04% of Iq). Each row's strap is 360 um long, fed at its centre and
* tapped evenly, so acts as a twelfth of its end-to-end resistance. The
* replica straps are about a third as wide, so both drop about 0.2 mV.
*   output    14 um a row    25.7 squares a row, two rows    11.8 mohm
*   replica   5 um a row     72 squares a row, two rows      33 mohm
*   pin       TopMetal2 pad metal                            5 mohm, shared
.subckt pa_out_return vee_out vee_rep gnd
rvo   vee_out  vee_pin  11.8m
rvr   vee_rep  vee_pin  33m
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
