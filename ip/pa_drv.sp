*******************************************************************************
* pa_drv.sp  neutralized class-A driver pair with input network
*******************************************************************************

* Driver unit: npn13G2 Nx=1 with a 50 ohm rppd emitter ballast, not bypassed,
* at 0.625 mA (31 mV on the ballast). The vb_drv reference in pa_bias must be
* one diode-connected copy of this unit, so 8 units a side carry 5 mA.
.subckt pa_drv_unit c b gnd
xq      c  b    e    gnd  npn13G2  Nx=1
xre     e  gnd  gnd       rppd     w=4u  l=0.5u
.ends pa_drv_unit


.subckt pa_drv rfin_p rfin_n col_p col_n vb_drv gnd

* --- input network, 100 ohm differential -------------------------------------

* DC blocks, 300 fF, 13 ohm at 42 GHz
xbkp    rfin_p  base_p  cap_cmim  w=14.09u  l=14.09u
xbkn    rfin_n  base_n  cap_cmim  w=14.09u  l=14.09u

* shunt inductor, 300 pH differential, tunes out the 32 fF base load at 52 GHz
* centre tap ict carries the base bias; halves coupled 0.4, Q of 12 at 52 GHz
rinadc  base_p  ina_i   0.300
lina    ina_i   ict     107.1p
rinap   ina_i   ict     634.7
rinbdc  ict     inb_i   0.300
linb    inb_i   base_n  107.1p
rinbp   inb_i   base_n  634.7
kin     lina    linb    0.4

* shunt load, 60 ohm a side, brings the input to about 50 ohm a side
xshp    base_p  ict     gnd  rppd  w=3.3u  l=0.5u
xshn    base_n  ict     gnd  rppd  w=3.3u  l=0.5u

* bias feed and centre-tap snubber, 10 ohm and 1 pF
* 50 ohm feed drops 0.7 mV for the 14 uA of base current
xfeed   ict     vb_drv  gnd  rppd      w=4u      l=0.5u
xsnc    ict     ict_s        cap_cmim  w=25.77u  l=25.77u
xsnr    ict_s   gnd     gnd  rsil      w=2u      l=1.57u

* --- driver pair, 8 units a side ---------------------------------------------

xp0     col_p  base_p  gnd  pa_drv_unit
xp1     col_p  base_p  gnd  pa_drv_unit
xp2     col_p  base_p  gnd  pa_drv_unit
xp3     col_p  base_p  gnd  pa_drv_unit
xp4     col_p  base_p  gnd  pa_drv_unit
xp5     col_p  base_p  gnd  pa_drv_unit
xp6     col_p  base_p  gnd  pa_drv_unit
xp7     col_p  base_p  gnd  pa_drv_unit

xn0     col_n  base_n  gnd  pa_drv_unit
xn1     col_n  base_n  gnd  pa_drv_unit
xn2     col_n  base_n  gnd  pa_drv_unit
xn3     col_n  base_n  gnd  pa_drv_unit
xn4     col_n  base_n  gnd  pa_drv_unit
xn5     col_n  base_n  gnd  pa_drv_unit
xn6     col_n  base_n  gnd  pa_drv_unit
xn7     col_n  base_n  gnd  pa_drv_unit

* cross-coupled neutralization, 14.2 fF = 8 x 1.77 fF Cbc at 0.625 mA
xcnp    col_p  base_n  cap_cmim  w=3.02u  l=3.02u
xcnn    col_n  base_p  cap_cmim  w=3.02u  l=3.02u

* --- estimated wire loads -----------------------------------------------------

xwbp    base_p  gnd  cparasitic  c=8f
xwbn    base_n  gnd  cparasitic  c=8f
xwcp    col_p   gnd  cparasitic  c=8f
xwcn    col_n   gnd  cparasitic  c=8f

.ends pa_drv
