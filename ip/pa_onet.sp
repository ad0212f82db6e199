*******************************************************************************
* pa_onet.sp  output coupled resonator and balun to 50 ohm
*******************************************************************************

* Coupled-resonator prototype (Bassi et al., Section III and Section IV-a),
* with R3 = RL = 50 ohm, fL = 40 GHz and Q = w C3 R3 = 0.9 (equation 1).
* d = 2.4 and m/(d-m) = 1.2 (equations 2 and 5) give m = 1.309, l = 1.091, and
*   C3 = Q/(w R3) = 71.6 fF     L3 = 221.1 pH     L2 = L3/l = 202.6 pH
*   L1 = m L2     = 265.3 pH    C1 = 59.7 fF
* The Norton step on L2b = 35.8 pH and L3 gives n = ((L2b + L3)/L3)^2 = 1.35,
* so the collectors see the prototype divided by n, 52 ohm in parallel form
* at 52 GHz in circuit, and carry n C1 = 80.6 fF differential.

.subckt pa_onet col_p col_n rfout vcc gnd

* --- transformer, Lp = Ls = 120.8 pH, k = 0.606 (equation 6) ----------------

* Centre-tapped primary in two halves of 43.16 pH coupled 0.4, each coupled
* 0.507 to the secondary. The planned output array's collector bus carried
* 16 pH a side, so each half is drawn at 27.16 pH with the same mutual
* inductances. The drawn array's bus carries 33.5 pH (henspan.sp), 17.5 pH
* more than that, which these halves are too small to give up while keeping
* their coupling (doc/failures.rst, note 22). Rdc is TopMetal2 at 2 ohm
* per nH; Rp sets Q = 12 at 52 GHz.
rpadc   col_p   pa_i    0.076
lpa     pa_i    vcc     27.16p
rpap    pa_i    vcc     160.9
rpbdc   vcc     pb_i    0.076
lpb     pb_i    col_n   27.16p
rpbp    pb_i    col_n   160.9

* secondary grounded at one end, the balun to single-ended RFOUT
rsdc    sec     s_i     0.242
ls      s_i     gnd     120.8p
rsp     s_i     gnd     511.3

kpp     lpa  lpb  0.6356
kps1    lpa  ls   0.6394
kps2    lpb  ls   0.6394

* --- series inductor L2s = 29.3 pH (equation 6) -------------------------------

r2dc    sec     l2_i    0.059
l2      l2_i    rfout   29.29p
r2p     l2_i    rfout   123.9

* --- resonator capacitors -------------------------------------------------------

* No C1 top-up: the neutralization dummies' collector-to-substrate capacitance
* (24 fF a collector) takes its place, for 162 fF a collector against 200 fF.

* C3 = 40 fF pad + 37 fF, above the prototype's 31.6 fF to flatten the top edge
xc3     rfout   gnd    cap_cmim    w=4.9u   l=4.9u
xpad    rfout   gnd    cparasitic  c=40f

* --- centre-tap snubber, 3 ohm and 2 pF ----------------------------------------

xvsc    vcc     vcc_s       cap_cmim  w=36.46u  l=36.46u
xvsr    vcc_s   gnd    gnd  rsil      w=8u      l=2.14u

.ends pa_onet
