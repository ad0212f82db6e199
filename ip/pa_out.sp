*******************************************************************************
* pa_out.sp  class-AB output pair with neutralization and trim replica
*******************************************************************************

* Output pair cell: one p and one n npn13G2 Nx=1 with their emitters joined
* and one rppd ballast for the pair (50 ohm, 43 mV at 0.86 mA). The
* differential signal sees the joined emitters as a virtual ground at every
* frequency, so no bypass capacitor is needed, and the common mode and the
* rectified current see the same ballast as two 99.6 ohm units. Only the split
* within a pair is unballasted: its thermal loop gain is near 0.2 at Iq.
* Each dummy has its emitter on its base, so only its base-collector junction
* acts, and it tracks Cbc over the HBT corners to 1% (MIM did not, and
* over-neutralized the pair at ff with bcs HBT and wcs capacitors).
.subckt pa_out_pair cp cn bp bn vee gnd
xqp     cp   bp   e    gnd  npn13G2   Nx=1
xqn     cn   bn   e    gnd  npn13G2   Nx=1
xre     e    vee  gnd       rppd      w=4u      l=0.5u
xkp     cp   bn   bn   gnd  npn13G2   Nx=1
xkn     cn   bp   bp   gnd  npn13G2   Nx=1
.ends pa_out_pair


.subckt pa_out base_p base_n col_p col_n vb_out rep rep_on vdd gnd vee vee_rep

* --- output pair, 21 cells, 18 mA quiescent -----------------------------------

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

* --- replica, 7 cells at the output's current density ------------------------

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
