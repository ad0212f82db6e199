*******************************************************************************
* pa_out.sp  class-AB output pair with neutralization and trim replica
*******************************************************************************

* Output unit: npn13G2 Nx=1 with its own rppd ballast, 99.6 ohm or 39 mV at
* 0.39 mA. The 1 pF bypass is larger than the band alone needs. A capacitively
* degenerated unit shows a negative input resistance below the band, and 1 pF
* keeps that region below 16 GHz, where the interstage presents no resonance.
.subckt pa_out_unit c b gnd
xq      c  b    e    gnd  npn13G2   Nx=1
xre     e  gnd  gnd       rppd      w=2u   l=0.5u
xce     e  gnd            cap_cmim  w=26u  l=26u
.ends pa_out_unit


.subckt pa_out base_p base_n col_p col_n vb_out rep rep_on vdd gnd

* --- output pair, 24 units a side, 18 mA quiescent ----------------------------

xp00    col_p  base_p  gnd  pa_out_unit
xp01    col_p  base_p  gnd  pa_out_unit
xp02    col_p  base_p  gnd  pa_out_unit
xp03    col_p  base_p  gnd  pa_out_unit
xp04    col_p  base_p  gnd  pa_out_unit
xp05    col_p  base_p  gnd  pa_out_unit
xp06    col_p  base_p  gnd  pa_out_unit
xp07    col_p  base_p  gnd  pa_out_unit
xp08    col_p  base_p  gnd  pa_out_unit
xp09    col_p  base_p  gnd  pa_out_unit
xp10    col_p  base_p  gnd  pa_out_unit
xp11    col_p  base_p  gnd  pa_out_unit
xp12    col_p  base_p  gnd  pa_out_unit
xp13    col_p  base_p  gnd  pa_out_unit
xp14    col_p  base_p  gnd  pa_out_unit
xp15    col_p  base_p  gnd  pa_out_unit
xp16    col_p  base_p  gnd  pa_out_unit
xp17    col_p  base_p  gnd  pa_out_unit
xp18    col_p  base_p  gnd  pa_out_unit
xp19    col_p  base_p  gnd  pa_out_unit
xp20    col_p  base_p  gnd  pa_out_unit
xp21    col_p  base_p  gnd  pa_out_unit
xp22    col_p  base_p  gnd  pa_out_unit
xp23    col_p  base_p  gnd  pa_out_unit

xn00    col_n  base_n  gnd  pa_out_unit
xn01    col_n  base_n  gnd  pa_out_unit
xn02    col_n  base_n  gnd  pa_out_unit
xn03    col_n  base_n  gnd  pa_out_unit
xn04    col_n  base_n  gnd  pa_out_unit
xn05    col_n  base_n  gnd  pa_out_unit
xn06    col_n  base_n  gnd  pa_out_unit
xn07    col_n  base_n  gnd  pa_out_unit
xn08    col_n  base_n  gnd  pa_out_unit
xn09    col_n  base_n  gnd  pa_out_unit
xn10    col_n  base_n  gnd  pa_out_unit
xn11    col_n  base_n  gnd  pa_out_unit
xn12    col_n  base_n  gnd  pa_out_unit
xn13    col_n  base_n  gnd  pa_out_unit
xn14    col_n  base_n  gnd  pa_out_unit
xn15    col_n  base_n  gnd  pa_out_unit
xn16    col_n  base_n  gnd  pa_out_unit
xn17    col_n  base_n  gnd  pa_out_unit
xn18    col_n  base_n  gnd  pa_out_unit
xn19    col_n  base_n  gnd  pa_out_unit
xn20    col_n  base_n  gnd  pa_out_unit
xn21    col_n  base_n  gnd  pa_out_unit
xn22    col_n  base_n  gnd  pa_out_unit
xn23    col_n  base_n  gnd  pa_out_unit

* cross-coupled neutralization, 42.5 fF = 24 x 1.77 fF Cbc at 0.39 mA
xcnp    col_p  base_n  cap_cmim  w=5.27u  l=5.27u
xcnn    col_n  base_p  cap_cmim  w=5.27u  l=5.27u

* --- replica, 16 units at the output's current density -----------------------

* Interleaved with the output array in the layout. Collectors go to rep, so
* the replica runs at 18 mA / 3 while rep sits at VCC during a search.
xr00    rep    rep_b   gnd  pa_out_unit
xr01    rep    rep_b   gnd  pa_out_unit
xr02    rep    rep_b   gnd  pa_out_unit
xr03    rep    rep_b   gnd  pa_out_unit
xr04    rep    rep_b   gnd  pa_out_unit
xr05    rep    rep_b   gnd  pa_out_unit
xr06    rep    rep_b   gnd  pa_out_unit
xr07    rep    rep_b   gnd  pa_out_unit
xr08    rep    rep_b   gnd  pa_out_unit
xr09    rep    rep_b   gnd  pa_out_unit
xr10    rep    rep_b   gnd  pa_out_unit
xr11    rep    rep_b   gnd  pa_out_unit
xr12    rep    rep_b   gnd  pa_out_unit
xr13    rep    rep_b   gnd  pa_out_unit
xr14    rep    rep_b   gnd  pa_out_unit
xr15    rep    rep_b   gnd  pa_out_unit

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

* --- estimated wire loads -----------------------------------------------------

* 138 fF per collector with these, against 200 fF allowed
xwbp    base_p  gnd  cparasitic  c=10f
xwbn    base_n  gnd  cparasitic  c=10f
xwcp    col_p   gnd  cparasitic  c=15f
xwcn    col_n   gnd  cparasitic  c=15f

.ends pa_out
