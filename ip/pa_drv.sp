*******************************************************************************
* pa_drv.sp  neutralized class-A driver pair with input network
*******************************************************************************

* Driver pair cell: one p and one n npn13G2 Nx=1 at 0.625 mA each, emitters
* joined on one 25 ohm rppd ballast (31 mV at 1.25 mA). The differential
* signal sees the joined emitters as a virtual ground, so the ballast no longer
* halves the pair's transconductance, while the common mode and DC see 50 ohm
* a device as before. Each dummy has its emitter on its base, so only its
* base-collector junction acts and it tracks Cbc over the HBT corners.
.subckt pa_drv_pair cp cn bp bn gnd
xqp     cp   bp   e    gnd  npn13G2  Nx=1
xqn     cn   bn   e    gnd  npn13G2  Nx=1
xre     e    gnd  gnd       rppd     w=8u  l=0.5u
xkp     cp   bn   bn   gnd  npn13G2  Nx=1
xkn     cn   bp   bp   gnd  npn13G2  Nx=1
.ends pa_drv_pair

* Reference unit: one device on 50 ohm, 31 mV at 0.625 mA like a device of the
* pair. The vb_drv reference in pa_bias must be one diode-connected copy of
* it, so 8 pair cells carry 5 mA a side.
.subckt pa_drv_unit c b gnd
xq      c  b    e    gnd  npn13G2  Nx=1
xre     e  gnd  gnd       rppd     w=4u  l=0.5u
.ends pa_drv_unit


.subckt pa_drv rfin_p rfin_n col_p col_n vb_drv gnd

* --- input network, 100 ohm differential -------------------------------------

* DC blocks, 300 fF, 13 ohm at 42 GHz
xbkp    rfin_p  base_p  cap_cmim  w=14.09u  l=14.09u
xbkn    rfin_n  base_n  cap_cmim  w=14.09u  l=14.09u

* shunt inductor, 192 pH differential, tunes out the ten cells' base load at 52 GHz
* centre tap ict carries the base bias; halves coupled 0.4, Q of 12 at 52 GHz
rinadc  base_p  ina_i   0.192
lina    ina_i   ict     68.54p
rinap   ina_i   ict     406.1
rinbdc  ict     inb_i   0.192
linb    inb_i   base_n  68.54p
rinbp   inb_i   base_n  406.1
kin     lina    linb    0.4

* Shunt load of 100 ohm a side. The undegenerated pair's own input takes the
* input near 50 ohm a side, and 60 ohm here would waste 1.3 dB of gain.
xshp    base_p  ict     gnd  rppd  w=2u    l=0.5u
xshn    base_n  ict     gnd  rppd  w=2u    l=0.5u

* bias feed and centre-tap snubber, 10 ohm and 1 pF
* 50 ohm feed drops 0.7 mV for the 14 uA of base current
xfeed   ict     vb_drv  gnd  rppd      w=4u      l=0.5u
xsnc    ict     ict_s        cap_cmim  w=25.77u  l=25.77u
xsnr    ict_s   gnd     gnd  rsil      w=2u      l=1.57u

* --- driver pair, 10 cells ----------------------------------------------------

* Ten cells rather than eight give the output stage the drive that its
* collector vias cost: 9.17% against 7.93% of peak PAE at slow_hot.

xp0     col_p  col_n  base_p  base_n  gnd  pa_drv_pair
xp1     col_p  col_n  base_p  base_n  gnd  pa_drv_pair
xp2     col_p  col_n  base_p  base_n  gnd  pa_drv_pair
xp3     col_p  col_n  base_p  base_n  gnd  pa_drv_pair
xp4     col_p  col_n  base_p  base_n  gnd  pa_drv_pair
xp5     col_p  col_n  base_p  base_n  gnd  pa_drv_pair
xp6     col_p  col_n  base_p  base_n  gnd  pa_drv_pair
xp7     col_p  col_n  base_p  base_n  gnd  pa_drv_pair
xp8     col_p  col_n  base_p  base_n  gnd  pa_drv_pair
xp9     col_p  col_n  base_p  base_n  gnd  pa_drv_pair

* --- estimated wire loads -----------------------------------------------------

xwbp    base_p  gnd  cparasitic  c=8f
xwbn    base_n  gnd  cparasitic  c=8f
xwcp    col_p   gnd  cparasitic  c=8f
xwcn    col_n   gnd  cparasitic  c=8f

.ends pa_drv
