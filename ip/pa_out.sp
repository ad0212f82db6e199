*******************************************************************************
* pa_out.sp  class-AB output pair with neutralization and trim replica
*******************************************************************************

* Output pair cell: one p and one n npn13G2 Nx=1, each with its own rppd
* ballast (99.6 ohm, 39 mV at 0.39 mA), and the two dummies that neutralize
* them. The 0.5 pF bypass sits between the two emitters, where the
* differential signal sees it as 1 pF to ground on each, in a quarter of the
* area of two grounded 1 pF caps. A bypass much under 1 pF a unit gives a
* negative input resistance below the band, which the interstage turned into
* a peak near 30 GHz. The common mode sees the bare ballast.
* Each dummy has its emitter on its base, so only its base-collector junction
* acts, and it tracks Cbc over the HBT corners to 1% (MIM did not, and
* over-neutralized the pair at ff with bcs HBT and wcs capacitors).
.subckt pa_out_pair cp cn bp bn vee gnd
xqp     cp   bp   ep   gnd  npn13G2   Nx=1
xqn     cn   bn   en   gnd  npn13G2   Nx=1
xrp     ep   vee  gnd       rppd      w=2u      l=0.5u
xrn     en   vee  gnd       rppd      w=2u      l=0.5u
xce     ep   en             cap_cmim  w=18.26u  l=18.26u
xkp     cp   bn   bn   gnd  npn13G2   Nx=1
xkn     cn   bp   bp   gnd  npn13G2   Nx=1
.ends pa_out_pair


.subckt pa_out base_p base_n col_p col_n vb_out rep rep_on vdd gnd vee vee_rep

* --- output pair, 24 cells, 18 mA quiescent ---------------------------------

xu00    col_p  col_n  base_p  base_n  vee  gnd  pa_out_pair
xu01    col_p  col_n  base_p  base_n  vee  gnd  pa_out_pair
xu02    col_p  col_n  base_p  base_n  vee  gnd  pa_out_pair
xu03    col_p  col_n  base_p  base_n  vee  gnd  pa_out_pair
xu04    col_p  col_n  base_p  base_n  vee  gnd  pa_out_pair
xu05    col_p  col_n  base_p  base_n  vee  gnd  pa_out_pair
xu06    col_p  col_n  base_p  base_n  vee  gnd  pa_out_pair
xu07    col_p  col_n  base_p  base_n  vee  gnd  pa_out_pair
xu08    col_p  col_n  base_p  base_n  vee  gnd  pa_out_pair
xu09    col_p  col_n  base_p  base_n  vee  gnd  pa_out_pair
xu10    col_p  col_n  base_p  base_n  vee  gnd  pa_out_pair
xu11    col_p  col_n  base_p  base_n  vee  gnd  pa_out_pair
xu12    col_p  col_n  base_p  base_n  vee  gnd  pa_out_pair
xu13    col_p  col_n  base_p  base_n  vee  gnd  pa_out_pair
xu14    col_p  col_n  base_p  base_n  vee  gnd  pa_out_pair
xu15    col_p  col_n  base_p  base_n  vee  gnd  pa_out_pair
xu16    col_p  col_n  base_p  base_n  vee  gnd  pa_out_pair
xu17    col_p  col_n  base_p  base_n  vee  gnd  pa_out_pair
xu18    col_p  col_n  base_p  base_n  vee  gnd  pa_out_pair
xu19    col_p  col_n  base_p  base_n  vee  gnd  pa_out_pair
xu20    col_p  col_n  base_p  base_n  vee  gnd  pa_out_pair
xu21    col_p  col_n  base_p  base_n  vee  gnd  pa_out_pair
xu22    col_p  col_n  base_p  base_n  vee  gnd  pa_out_pair
xu23    col_p  col_n  base_p  base_n  vee  gnd  pa_out_pair

* --- replica, 8 cells at the output's current density ------------------------

* The same cell, interleaved with the output cells in the layout. Collectors
* go to rep, so the replica runs at 18 mA / 3 while rep sits at VCC during a
* search. Its emitters return on vee_rep, apart from the output's vee, so
* turning it off does not move the output's emitters.
xr00    rep    rep    rep_b   rep_b   vee_rep  gnd  pa_out_pair
xr01    rep    rep    rep_b   rep_b   vee_rep  gnd  pa_out_pair
xr02    rep    rep    rep_b   rep_b   vee_rep  gnd  pa_out_pair
xr03    rep    rep    rep_b   rep_b   vee_rep  gnd  pa_out_pair
xr04    rep    rep    rep_b   rep_b   vee_rep  gnd  pa_out_pair
xr05    rep    rep    rep_b   rep_b   vee_rep  gnd  pa_out_pair
xr06    rep    rep    rep_b   rep_b   vee_rep  gnd  pa_out_pair
xr07    rep    rep    rep_b   rep_b   vee_rep  gnd  pa_out_pair

* --- trim-mode switch ----------------------------------------------------------

* PMOS pass from vb_out, body on its own source. At 400 um its drop for the
* 20 uA of replica base current stays near 0.2 mV, about 0.3% of Iq, at slow_hot.
* rep_on low turns the pass off and the NMOS pulls the replica bases to ground,
* so the replica is off and takes no current from vb_out.
xsw     rep_b  rep_g   vb_out  vb_out  sg13_lv_pmos  w=400u  l=0.13u  ng=40  as=71.4p  ad=68p    ps=34.3u  pd=13.6u
xpd     rep_b  rep_g   gnd     gnd     sg13_lv_nmos  w=2u    l=0.13u  ng=1   as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u

* rep_on inverter
xip     rep_g  rep_on  vdd     vdd     sg13_lv_pmos  w=2u    l=0.13u  ng=1   as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
xin     rep_g  rep_on  gnd     gnd     sg13_lv_nmos  w=1u    l=0.13u  ng=1   as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u

.ends pa_out
