output network load and passive efficiency
*******************************************************************************
* pa_onet_eff.sp  collector load and passive efficiency of pa_onet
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

* --- terminations and the collector probe ---------------------------------------

* 1 A differential is injected at the collectors; vmp and vmn read the part
* that enters pa_onet
rsp     rfin_p  0       50
rsn     rfin_n  0       50
rlo     rfout   0       50
iinp    0       qc_p    dc 0 ac 1
iinn    qc_n    0       dc 0 ac 1
vmp     oc_p    on_p    0
vmn     oc_n    on_n    0

xdrv    rfin_p  rfin_n  dc_p  dc_n  vb_drv  0                 pa_drv
xist    dc_p    dc_n    ob_p  ob_n  vcc     vb_out  0         pa_ist
xout    qb_p    qb_n    qc_p  qc_n  vb_out  vcc     0  vdd 0 0 0  pa_out
xbus    ob_p    ob_n    oc_p  oc_n  qb_p  qb_n  qc_p  qc_n  pa_out_bus
xwire   qb_p    qb_n    qc_p  qc_n  0                         pa_out_wires
xonet   on_p    on_n    rfout vcc   0                         pa_onet

.control
ac lin 21 42e9 62e9

* zcoll: load of the output pair's current, its own capacitance included
let zcoll = v(qc_p) - v(qc_n)
let ycoll = 1/zcoll
let vd = v(on_p) - v(on_n)
let id = (i(vmp) - i(vmn))/2
let pin = 0.5*real(vd*conj(id))
let pout = 0.5*mag(v(rfout))^2/50
let eta = pout/pin
let rs = real(zcoll)
let xs = imag(zcoll)
let rp = 1/real(ycoll)

* figures at 42, 52 and 62 GHz (index 0, 10 and 20)
let zre_42_ohm = rs[0]
let zre_52_ohm = rs[10]
let zre_62_ohm = rs[20]
let zim_42_ohm = xs[0]
let zim_52_ohm = xs[10]
let zim_62_ohm = xs[20]
let rpar_52_ohm = rp[10]
let eta_42_pct = 100*eta[0]
let eta_52_pct = 100*eta[10]
let eta_62_pct = 100*eta[20]
let eta_min_pct = 100*vecmin(eta)
echo "zre_42_ohm = $&zre_42_ohm"
echo "zre_52_ohm = $&zre_52_ohm"
echo "zre_62_ohm = $&zre_62_ohm"
echo "zim_42_ohm = $&zim_42_ohm"
echo "zim_52_ohm = $&zim_52_ohm"
echo "zim_62_ohm = $&zim_62_ohm"
echo "rpar_52_ohm = $&rpar_52_ohm"
echo "eta_42_pct = $&eta_42_pct"
echo "eta_52_pct = $&eta_52_pct"
echo "eta_62_pct = $&eta_62_pct"
echo "eta_min_pct = $&eta_min_pct"
.endc
.end
