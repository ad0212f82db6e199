rf chain kicked transient, common and differential mode
*******************************************************************************
* rf_kick.sp  charge kicks at the driver and output bases, no RF
*******************************************************************************

.param vdd=1.2
.include ../../ip/pa_drv.sp
.include ../../ip/pa_ist.sp
.include ../../ip/pa_out.sp
.include ../../ip/pa_onet.sp
.include ../../ip/henspan.sp
.include out_wires.sp

* --- supplies through 0.2 ohm and 100 pH ---------------------------------------

vvcc    vcc_s   0       dc {vdd}
rvcc    vcc_s   vcc_l   0.2
lvcc    vcc_l   vcc     100p
vvdd    vdd_s   0       dc {vdd}
rvdd    vdd_s   vdd_l   0.2
lvdd    vdd_l   vdd     100p

* --- bias stand-in ---------------------------------------------------------------

iob     vdd     vb_out  3.43m
xrb0    vb_out  vb_out  vb_out  vb_out  0  0  pa_out_pair
xrb1    vb_out  vb_out  vb_out  vb_out  0  0  pa_out_pair
xrb2    vb_out  vb_out  vb_out  vb_out  0  0  pa_out_pair
xrb3    vb_out  vb_out  vb_out  vb_out  0  0  pa_out_pair
idb     vdd     vb_drv  0.625m
xdb     vb_drv  vb_drv  0  pa_drv_unit

* --- terminations --------------------------------------------------------------

rsp     rfin_p  0       50
rsn     rfin_n  0       50
rlo     rfout   0       50

* --- kicks: 8 fC (2 mA for 4 ps) on each base, same sign for common mode ------

ikca    0  ob_p         dc 0 pulse(0  2m  1n 2p 2p 4p 1)
ikcb    0  ob_n         dc 0 pulse(0  2m  1n 2p 2p 4p 1)
ikda    0  ob_p         dc 0 pulse(0  2m  4n 2p 2p 4p 1)
ikdb    0  ob_n         dc 0 pulse(0 -2m  4n 2p 2p 4p 1)
ikea    0  xdrv.base_p  dc 0 pulse(0  2m  7n 2p 2p 4p 1)
ikeb    0  xdrv.base_n  dc 0 pulse(0  2m  7n 2p 2p 4p 1)
ikfa    0  xdrv.base_p  dc 0 pulse(0  2m 10n 2p 2p 4p 1)
ikfb    0  xdrv.base_n  dc 0 pulse(0 -2m 10n 2p 2p 4p 1)

xdrv    rfin_p  rfin_n  dc_p  dc_n  vb_drv  0                 pa_drv
xist    dc_p    dc_n    ob_p  ob_n  vcc     vb_out  0         pa_ist
xout    qb_p    qb_n    qc_p  qc_n  vb_out  vcc     0  vdd 0 0 0  pa_out
xbus    ob_p    ob_n    oc_p  oc_n  qb_p  qb_n  qc_p  qc_n  pa_out_bus
xwire   qb_p    qb_n    qc_p  qc_n  0                         pa_out_wires
xonet   oc_p    oc_n    rfout vcc   0                         pa_onet

.control
save v(oc_p) v(oc_n) v(ob_p) v(ob_n)
tran 1p 13n 0 1p
linearize
let dt = 1e-12
let cmo = v(oc_p) + v(oc_n) + v(ob_p) + v(ob_n)
let dmo = v(oc_p) - v(oc_n) + v(ob_p) - v(ob_n)

* peak-to-peak just after each kick, 1.0 to 1.4 ns and 2.4 to 2.8 ns later
compose tkick values 1n 4n 7n 10n
let k = 0
while k < 4
  let t0 = tkick[k]
  let n1 = floor((t0 + 50p)/dt)
  let n2 = floor((t0 + 450p)/dt)
  let m1 = floor((t0 + 1000p)/dt)
  let m2 = floor((t0 + 1400p)/dt)
  let q1 = floor((t0 + 2400p)/dt)
  let q2 = floor((t0 + 2800p)/dt)
  if k = 0 or k = 2
    let early = vecmax(cmo[n1,n2]) - vecmin(cmo[n1,n2])
    let late = vecmax(cmo[m1,m2]) - vecmin(cmo[m1,m2])
    let tail = vecmax(cmo[q1,q2]) - vecmin(cmo[q1,q2])
  else
    let early = vecmax(dmo[n1,n2]) - vecmin(dmo[n1,n2])
    let late = vecmax(dmo[m1,m2]) - vecmin(dmo[m1,m2])
    let tail = vecmax(dmo[q1,q2]) - vecmin(dmo[q1,q2])
  end
  let decay = late/early
  let decay2 = tail/late
  if k = 0
    echo "kick_cm_out_early_v = $&early"
    echo "kick_cm_out_decay = $&decay"
    echo "kick_cm_out_decay2 = $&decay2"
  end
  if k = 1
    echo "kick_dm_out_early_v = $&early"
    echo "kick_dm_out_decay = $&decay"
    echo "kick_dm_out_decay2 = $&decay2"
  end
  if k = 2
    echo "kick_cm_drv_early_v = $&early"
    echo "kick_cm_drv_decay = $&decay"
    echo "kick_cm_drv_decay2 = $&decay2"
  end
  if k = 3
    echo "kick_dm_drv_early_v = $&early"
    echo "kick_dm_drv_decay = $&decay"
    echo "kick_dm_drv_decay2 = $&decay2"
  end
  let k = k + 1
end
.endc
.end
