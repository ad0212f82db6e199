*******************************************************************************
* pa_ist.sp  interstage coupled resonator, transformer plus series inductor
*******************************************************************************

* Coupled-resonator prototype (Bassi et al., Section III and Section IV-b).
* C3 is the output-pair input, 106 fF differential. fL = 44 GHz, d = 2.4 and
* m/(d-m) = 1.2 (equations 2 and 5) give m = 1.309, l = 1.091, and
*   L3 = 1/(w^2 C3)  = 123.4 pH     L2 = L3/l = 113.2 pH     L1 = m L2 = 148.1 pH
*   C1 = 88.3 fF     R1 = Q/(w C1) = 45.0 ohm at Q = 1.1 (equation 1)
* L2 is split at L2a = 39.2 pH, so the Norton step on L1 and L2a scales the
* driver side up by t = ((L1 + L2a)/L1)^2 = 1.6 (equation 7).
* The printed L2s of equation 7 does not reproduce the prototype. The exact
* T-network value L2s = L2b - sqrt(t) L2a is used instead.
* The redrawn output array presents about 124 fF differential at its bases at
* tt (89 fF of devices and an estimated 34.5 fF of wiring) and 135 fF at
* slow_hot, so the whole stage is scaled by a = 1.2: every inductance and the Q
* resistors by 1/a, C1 by a. Values in the comments below are the prototype's,
* before scaling.

.subckt pa_ist pri_p pri_n sec_p sec_n vcc vb_out gnd

* --- transformer, Lp = Ls = sqrt(t)(L1 + L2a) = 237.0 pH, k = 0.791 ----------

* k = L1/(L1 + L2a), equation 7. Each winding is two centre-tapped halves,
* coupled 0.4 to each other and 0.553 to each half of the other winding.
* Rdc is TopMetal2 at 2 ohm per nH; Rp sets Q = 12 at 52 GHz.
rpadc   pri_p   pa_i    0.197
lpa     pa_i    vcc     70.53p
rpap    pa_i    vcc     417.9
rpbdc   vcc     pb_i    0.197
lpb     pb_i    pri_n   70.53p
rpbp    pb_i    pri_n   417.9

rsadc   sec_p   sa_i    0.197
lsa     sa_i    sct     70.53p
rsap    sa_i    sct     417.9
rsbdc   sct     sb_i    0.197
lsb     sb_i    sec_n   70.53p
rsbp    sb_i    sec_n   417.9

* Secondary centre tap to VB_OUT through 3.3 ohm, which only common-mode
* current crosses. Without it the output pair's common mode rang at 46 GHz
* at fast_cold and did not decay (its cross-coupled dummies double Cbc for the
* common mode). 3.3 ohm also drops the array's base current by about what the
* replica switch drops for the replica's third.
xct     sct     vb_out  gnd  rsil  w=8u  l=2.5u

kpp     lpa  lpb  0.4
kss     lsa  lsb  0.4
kab1    lpa  lsa  0.5534
kab2    lpa  lsb  0.5534
kab3    lpb  lsa  0.5534
kab4    lpb  lsb  0.5534

* --- series inductor L2s -------------------------------------------------------

* L2s = L2b - sqrt(t) L2a is 10.1 pH a leg here. The output array's base bus
* carries 14.7 pH a side (henspan.sp), more than that, so L2s is left out and
* the secondary's ends are the network's output.

* --- L3 across the output bases -----------------------------------------------

* 110 pH before scaling rather than the prototype's 123.4 pH, and a 300 ohm
* damping resistor, so that the band edges hold when the HBT corner moves Cin
* by 12%.
r3dc    sec_p   l3_i    0.183
l3      l3_i    sec_n   91.67p
r3p     l3_i    sec_n   387.9
xr3x    sec_p   sec_n   gnd  rppd  w=2.35u  l=2u

* --- driver-side resonator ----------------------------------------------------

* R1 is 2 x 250 ohm to the centre tap here, far above the prototype's
* 2 x 40 ohm. The winding losses, the resistor across L3 and the output
* pair's input already damp the band. Every step down burns drive: at
* slow_hot 2 x 125 ohm gave 0.6 points less peak PAE on the drawn array.
* rppd rather than rsil, whose 3100 ppm/K tilts the response at the hot corners.
xr1p    pri_p  vcc    gnd  rppd      w=0.8u   l=0.5u
xr1n    pri_n  vcc    gnd  rppd      w=0.8u   l=0.5u

* Ca tops the 10-cell driver's 34 fF and its neutralization dummies' 5 fF
* (collector to substrate, differential) up to a C1/t = 66 fF differential
xca     pri_p  pri_n       cap_cmim  w=4.22u  l=4.22u

* --- centre-tap snubbers -------------------------------------------------------

* Each 2 pF bypass has its own series resistor (3 ohm on vcc, 5 ohm on vb_out),
* so the feed inductance and the bypass cannot ring with gain below the band.
xvsc    vcc     vcc_s       cap_cmim  w=36.46u  l=36.46u
xvsr    vcc_s   gnd    gnd  rsil      w=8u      l=2.14u
xbsc    vb_out  vbo_s       cap_cmim  w=36.46u  l=36.46u
xbsr    vbo_s   gnd    gnd  rsil      w=4u      l=1.57u

* --- estimated wire loads -----------------------------------------------------

xwpp    pri_p  gnd  cparasitic  c=6f
xwpn    pri_n  gnd  cparasitic  c=6f

.ends pa_ist
