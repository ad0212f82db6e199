replica against output current, trim mode then mission mode
*******************************************************************************
* rf_rep.sp  replica error, off state and Iq step of the trim switch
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

* --- terminations and ammeters --------------------------------------------------

rsp     rfin_p  0       50
rsn     rfin_n  0       50
rlo     rfout   0       50
vmrep   vcc     rep     0
vmout   vcc     vcc_o   0
vmvb    vb_out  vb_rep  0

* rep_on from a 500 ohm driver: high for 30 ns (trim mode), then low
vtrim   trim_s  0       dc 0 pwl(0 {vdd} 30n {vdd} 30.1n 0)
rtrim   trim_s  trim_on 500

xdrv    rfin_p  rfin_n  dc_p  dc_n  vb_drv  0                        pa_drv
xist    dc_p    dc_n    ob_p  ob_n  vcc     vb_out   0               pa_ist
xout    qb_p    qb_n    qc_p  qc_n  vb_rep  rep      trim_on  vdd 0 0 0  pa_out
xbus    ob_p    ob_n    oc_p  oc_n  qb_p  qb_n  qc_p  qc_n  pa_out_bus
xwire   qb_p    qb_n    qc_p  qc_n  0                         pa_out_wires
xonet   oc_p    oc_n    rfout vcc_o 0                                pa_onet

.control
save i(vmrep) i(vmout) i(vmvb)
tran 20p 60n 0 20p
linearize
let dt = 20e-12
let n1 = floor(27n/dt)
let n2 = floor(30n/dt)
let m1 = floor(57n/dt)
let m2 = floor(60n/dt)

* N = 42/14 = 3
let irep = mean(i(vmrep)[n1,n2])
let iout = mean(i(vmout)[n1,n2])
let iq_trim_ma = 1000*iout
let iq_ma = 1000*mean(i(vmout)[m1,m2])
let rep_err_pct = 100*(3*irep/iout - 1)
let iq_step_pct = 100*(iq_ma/iq_trim_ma - 1)
let ivb_trim_ua = 1e6*mean(i(vmvb)[n1,n2])
let irep_off_na = 1e9*mean(i(vmrep)[m1,m2])
let ivb_off_na = 1e9*mean(i(vmvb)[m1,m2])
echo "iq_trim_ma = $&iq_trim_ma"
echo "iq_ma = $&iq_ma"
echo "rep_err_pct = $&rep_err_pct"
echo "iq_step_pct = $&iq_step_pct"
echo "ivb_trim_ua = $&ivb_trim_ua"
echo "irep_off_na = $&irep_off_na"
echo "ivb_off_na = $&ivb_off_na"
.endc
.end
