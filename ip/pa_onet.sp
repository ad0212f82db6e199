*******************************************************************************
* pa_onet.sp  output coupled resonator and balun to 50 ohm
*******************************************************************************

* Coupled-resonator prototype (Bassi et al., Section III and Section IV-a),
* with R3 = RL = 50 ohm, fL = 40 GHz and Q = w C3 R3 = 0.9 (equation 1).
* d = 2.4 and m/(d-m) = 1.2 (equations 2 and 5) give m = 1.309, l = 1.091, and
*   C3 = Q/(w R3) = 71.6 fF     L3 = 221.1 pH     L2 = L3/l = 202.6 pH
*   L1 = m L2     = 265.3 pH    C1 = 59.7 fF
* The Norton step on L2b = 58.6 pH and L3 gives n = ((L2b + L3)/L3)^2 = 1.6,
* so the collectors see the prototype divided by n and carry n C1 = 95.5 fF
* differential, the redrawn array's devices and wiring at tt.

.subckt pa_onet col_p col_n rfout vcc gnd

* --- transformer, Lp = Ls = 102.0 pH, k = 0.660 (equation 6) ----------------

* Centre-tapped primary in two halves of 36.42 pH coupled 0.4, each coupled
* 0.552 to the secondary. The drawn output array's collector bus carries
* 13.8 pH a side (henspan.sp), so each half is drawn at 22.62 pH with the same
* mutual inductances, coupled 0.644 to the other half and 0.701 to the
* secondary.
* Rdc is TopMetal2 at 2 ohm per nH; Rp sets Q = 12 at 52 GHz.
rpadc   col_p   pa_i    0.063
lpa     pa_i    vcc     22.62p
rpap    pa_i    vcc     134.0
rpbdc   vcc     pb_i    0.063
lpb     pb_i    col_n   22.62p
rpbp    pb_i    col_n   134.0

* secondary grounded at one end, the balun to single-ended RFOUT
rsdc    sec     s_i     0.204
ls      s_i     gnd     101.97p
rsp     s_i     gnd     431.5

kpp     lpa  lpb  0.6441
kps1    lpa  ls   0.7008
kps2    lpb  ls   0.7008

* --- series inductor L2s = 48.2 pH (equation 6) -------------------------------

r2dc    sec     l2_i    0.096
l2      l2_i    rfout   48.18p
r2p     l2_i    rfout   203.9

* --- resonator capacitors -------------------------------------------------------

* No C1 top-up: the array's own collector capacitance, 58 to 73 fF
* differential from its devices and about 30 fF from its wiring, stands for
* n C1 over the corners.

* C3 = 40 fF pad + 37 fF, above the prototype's 31.6 fF to flatten the top edge
xc3     rfout   gnd    cap_cmim    w=4.9u   l=4.9u
xpad    rfout   gnd    cparasitic  c=40f

* --- centre-tap snubber, 3 ohm and 2 pF ----------------------------------------

xvsc    vcc     vcc_s       cap_cmim  w=36.46u  l=36.46u
xvsr    vcc_s   gnd    gnd  rsil      w=8u      l=2.14u

.ends pa_onet
