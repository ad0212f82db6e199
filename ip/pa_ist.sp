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

.subckt pa_ist pri_p pri_n sec_p sec_n vcc vb_out gnd

* --- transformer, Lp = Ls = sqrt(t)(L1 + L2a) = 237.0 pH, k = 0.791 ----------

* k = L1/(L1 + L2a), equation 7. Each winding is two centre-tapped halves,
* coupled 0.4 to each other and 0.553 to each half of the other winding.
* Rdc is TopMetal2 at 2 ohm per nH; Rp sets Q = 12 at 52 GHz.
rpadc   pri_p   pa_i    0.237
lpa     pa_i    vcc     84.64p
rpap    pa_i    vcc     501.4
rpbdc   vcc     pb_i    0.237
lpb     pb_i    pri_n   84.64p
rpbp    pb_i    pri_n   501.4

rsadc   sp      sa_i    0.237
lsa     sa_i    vb_out  84.64p
rsap    sa_i    vb_out  501.4
rsbdc   vb_out  sb_i    0.237
lsb     sb_i    sn      84.64p
rsbp    sb_i    sn      501.4

kpp     lpa  lpb  0.4
kss     lsa  lsb  0.4
kab1    lpa  lsa  0.5534
kab2    lpa  lsb  0.5534
kab3    lpb  lsa  0.5534
kab4    lpb  lsb  0.5534

* --- series inductor L2s = L2b - sqrt(t) L2a = 24.3 pH, half in each leg -----

r2pdc   sp      l2p_i   0.024
l2p     l2p_i   sec_p   12.14p
r2pp    l2p_i   sec_p   51.36
r2ndc   sn      l2n_i   0.024
l2n     l2n_i   sec_n   12.14p
r2np    l2n_i   sec_n   51.36

* --- L3 = 123.4 pH across the output bases -----------------------------------

r3dc    sec_p   l3_i    0.247
l3      l3_i    sec_n   123.4p
r3p     l3_i    sec_n   522.3

* --- driver-side resonator ----------------------------------------------------

* R1 t = 72 ohm with the winding losses; 2 x 40 ohm to the centre tap.
* rppd rather than rsil, whose 3100 ppm/K tilts the response at the hot corners.
xr1p    pri_p  vcc    gnd  rppd      w=5u     l=0.5u
xr1n    pri_n  vcc    gnd  rppd      w=5u     l=0.5u

* Ca tops the driver's 27 fF up to C1/t = 55.2 fF differential
xca     pri_p  pri_n       cap_cmim  w=4.28u  l=4.28u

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
