*******************************************************************************
* pa_drv.sp  neutralized class-A driver pair with input network
*******************************************************************************

* Driver unit: npn13G2 Nx=1 with a 50 ohm rppd emitter ballast, not bypassed,
* at 0.625 mA (31 mV on the ballast). The vb_drv reference in pa_bias must be
* one diode-connected copy of this unit, so 12 units a side carry 7.5 mA.
.subckt pa_drv_unit c b gnd
xq      c  b    e    gnd  npn13G2  Nx=1
xre     e  gnd  gnd       rppd     w=4u  l=0.5u
.ends pa_drv_unit


.subckt pa_drv rfin_p rfin_n col_p col_n vb_drv gnd

* --- input network, 100 ohm differential -------------------------------------

* DC blocks, 300 fF, 13 ohm at 42 GHz
xbkp    rfin_p  base_p  cap_cmim  w=14.09u  l=14.09u
xbkn    rfin_n  base_n  cap_cmim  w=14.09u  l=14.09u

* shunt inductor, 200 pH differential, tunes out the 48 fF base load at 52 GHz
* centre tap ict carries the base bias; halves coupled 0.4, Q of 12 at 52 GHz
rinadc  base_p  ina_i   0.200
lina    ina_i   ict     71.40p
rinap   ina_i   ict     423.1
rinbdc  ict     inb_i   0.200
linb    inb_i   base_n  71.40p
rinbp   inb_i   base_n  423.1
kin     lina    linb    0.4

* shunt load, 60 ohm a side, brings the input to about 50 ohm a side
xshp    base_p  ict     gnd  rppd  w=3.3u  l=0.5u
xshn    base_n  ict     gnd  rppd  w=3.3u  l=0.5u

* bias feed and centre-tap snubber, 10 ohm and 1 pF
* 50 ohm feed drops 0.7 mV for the 14 uA of base current
xfeed   ict     vb_drv  gnd  rppd      w=4u      l=0.5u
xsnc    ict     ict_s        cap_cmim  w=25.77u  l=25.77u
xsnr    ict_s   gnd     gnd  rsil      w=2u      l=1.57u

* --- driver pair, 12 units a side --------------------------------------------

xp0     col_p  base_p  gnd  pa_drv_unit
xp1     col_p  base_p  gnd  pa_drv_unit
xp2     col_p  base_p  gnd  pa_drv_unit
xp3     col_p  base_p  gnd  pa_drv_unit
xp4     col_p  base_p  gnd  pa_drv_unit
xp5     col_p  base_p  gnd  pa_drv_unit
xp6     col_p  base_p  gnd  pa_drv_unit
xp7     col_p  base_p  gnd  pa_drv_unit
xp8     col_p  base_p  gnd  pa_drv_unit
xp9     col_p  base_p  gnd  pa_drv_unit
xp10    col_p  base_p  gnd  pa_drv_unit
xp11    col_p  base_p  gnd  pa_drv_unit

xn0     col_n  base_n  gnd  pa_drv_unit
xn1     col_n  base_n  gnd  pa_drv_unit
xn2     col_n  base_n  gnd  pa_drv_unit
xn3     col_n  base_n  gnd  pa_drv_unit
xn4     col_n  base_n  gnd  pa_drv_unit
xn5     col_n  base_n  gnd  pa_drv_unit
xn6     col_n  base_n  gnd  pa_drv_unit
xn7     col_n  base_n  gnd  pa_drv_unit
xn8     col_n  base_n  gnd  pa_drv_unit
xn9     col_n  base_n  gnd  pa_drv_unit
xn10    col_n  base_n  gnd  pa_drv_unit
xn11    col_n  base_n  gnd  pa_drv_unit

* cross-coupled neutralization, one dummy npn13G2 a unit
* Each dummy has its emitter on its base, so only its base-collector junction
* acts. A MIM does not follow the HBT corner, and at ff with bcs HBT and wcs
* capacitors it over-neutralized the pairs; the junction tracks Cbc.
xkp0     col_p  base_n  base_n  gnd  npn13G2  Nx=1
xkp1     col_p  base_n  base_n  gnd  npn13G2  Nx=1
xkp2     col_p  base_n  base_n  gnd  npn13G2  Nx=1
xkp3     col_p  base_n  base_n  gnd  npn13G2  Nx=1
xkp4     col_p  base_n  base_n  gnd  npn13G2  Nx=1
xkp5     col_p  base_n  base_n  gnd  npn13G2  Nx=1
xkp6     col_p  base_n  base_n  gnd  npn13G2  Nx=1
xkp7     col_p  base_n  base_n  gnd  npn13G2  Nx=1
xkp8     col_p  base_n  base_n  gnd  npn13G2  Nx=1
xkp9     col_p  base_n  base_n  gnd  npn13G2  Nx=1
xkp10    col_p  base_n  base_n  gnd  npn13G2  Nx=1
xkp11    col_p  base_n  base_n  gnd  npn13G2  Nx=1

xkn0     col_n  base_p  base_p  gnd  npn13G2  Nx=1
xkn1     col_n  base_p  base_p  gnd  npn13G2  Nx=1
xkn2     col_n  base_p  base_p  gnd  npn13G2  Nx=1
xkn3     col_n  base_p  base_p  gnd  npn13G2  Nx=1
xkn4     col_n  base_p  base_p  gnd  npn13G2  Nx=1
xkn5     col_n  base_p  base_p  gnd  npn13G2  Nx=1
xkn6     col_n  base_p  base_p  gnd  npn13G2  Nx=1
xkn7     col_n  base_p  base_p  gnd  npn13G2  Nx=1
xkn8     col_n  base_p  base_p  gnd  npn13G2  Nx=1
xkn9     col_n  base_p  base_p  gnd  npn13G2  Nx=1
xkn10    col_n  base_p  base_p  gnd  npn13G2  Nx=1
xkn11    col_n  base_p  base_p  gnd  npn13G2  Nx=1

* --- estimated wire loads -----------------------------------------------------

xwbp    base_p  gnd  cparasitic  c=8f
xwbn    base_n  gnd  cparasitic  c=8f
xwcp    col_p   gnd  cparasitic  c=8f
xwcn    col_n   gnd  cparasitic  c=8f

.ends pa_drv
