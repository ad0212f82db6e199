rf chain s-parameters, differential input to single-ended output
*******************************************************************************
* rf_sp.sp  s-parameters, Rollett K and stage gains, 1 to 110 GHz
*******************************************************************************

.param vdd=1.2
.include ../../ip/pa_drv.sp
.include ../../ip/pa_ist.sp
.include ../../ip/pa_out.sp
.include ../../ip/pa_onet.sp
.include ../../ip/henspan.sp
.include out_wires.sp

.param a1=1 a2=0

* --- supplies through 0.2 ohm and 100 pH ---------------------------------------

vvcc    vcc_s   0       dc {vdd}
rvcc    vcc_s   vcc_l   0.2
lvcc    vcc_l   vcc     100p
vvdd    vdd_s   0       dc {vdd}
rvdd    vdd_s   vdd_l   0.2
lvdd    vdd_l   vdd     100p

* --- bias stand-in ---------------------------------------------------------------

* Diode references as pa_bias builds them: 8 output units at 3.43 mA for
* vb_out, the array's 0.43 mA a unit at 18 mA, and one driver unit at
* 0.625 mA for vb_drv.
iob     vdd     vb_out  3.43m
xrb0    vb_out  vb_out  vb_out  vb_out  0  0  pa_out_pair
xrb1    vb_out  vb_out  vb_out  vb_out  0  0  pa_out_pair
xrb2    vb_out  vb_out  vb_out  vb_out  0  0  pa_out_pair
xrb3    vb_out  vb_out  vb_out  vb_out  0  0  pa_out_pair
idb     vdd     vb_drv  0.625m
xdb     vb_drv  vb_drv  0  pa_drv_unit

* --- ports: two 50 ohm sources in antiphase, 50 ohm at RFOUT --------------------

vinp    src_p   0       dc 0 ac {a1}
vinn    src_n   0       dc 0 ac {-a1}
rsp     src_p   rfin_p  50
rsn     src_n   rfin_n  50
vout    src_o   0       dc 0 ac {a2}
rso     src_o   rfout   50

* --- rf chain, mission mode (replica off, rep at VCC) ---------------------------

xdrv    rfin_p  rfin_n  dc_p  dc_n  vb_drv  0                 pa_drv
xist    dc_p    dc_n    ob_p  ob_n  vcc     vb_out  0         pa_ist
xout    qb_p    qb_n    qc_p  qc_n  vb_out  vcc     0  vdd 0 0 0  pa_out
xbus    ob_p    ob_n    oc_p  oc_n  qb_p  qb_n  qc_p  qc_n  pa_out_bus
xwire   qb_p    qb_n    qc_p  qc_n  0                         pa_out_wires
xonet   oc_p    oc_n    rfout vcc   0                         pa_onet

.control
op
let icc_ma = -1000*i(vvcc)
let idd_ma = -1000*i(vvdd)
echo "icc_ma = $&icc_ma"
echo "idd_ma = $&idd_ma"

* forward: 2 V differential EMF, so S11 = Vd - 1 and S21 = sqrt(2) V(rfout)
alterparam a1=1
alterparam a2=0
reset
ac lin 110 1e9 110e9
let s11 = v(rfin_p) - v(rfin_n) - 1
let s21 = sqrt(2)*v(rfout)
let gist = (v(ob_p) - v(ob_n))/(v(rfin_p) - v(rfin_n))
let gout = (v(oc_p) - v(oc_n))/(v(ob_p) - v(ob_n))
set fwd = $curplot

* reverse: 2 V EMF at RFOUT, so S22 = V(rfout) - 1 and S12 = Vd/sqrt(2)
alterparam a1=0
alterparam a2=2
reset
ac lin 110 1e9 110e9
let s22 = v(rfout) - 1
let s12 = (v(rfin_p) - v(rfin_n))/sqrt(2)
let s11 = {$fwd}.s11
let s21 = {$fwd}.s21
let delta = s11*s22 - s12*s21
let k = (1 - mag(s11)^2 - mag(s22)^2 + mag(delta)^2)/(2*mag(s12*s21))
let s21db = db(s21)
let gistdb = db({$fwd}.gist)
let goutdb = db({$fwd}.gout)

* figures; index i is (i + 1) GHz
let s21_42_db = s21db[41]
let s21_52_db = s21db[51]
let s21_62_db = s21db[61]
let s21_droop_db = vecmax(s21db) - vecmin(s21db[41,61])
let k_min = vecmin(k)
let delta_max = vecmax(mag(delta))
let s11db = db(s11)
let s22db = db(s22)
let s11_max_db = vecmax(s11db[41,61])
let s22_max_db = vecmax(s22db[41,61])
let gist_42_db = gistdb[41]
let gist_52_db = gistdb[51]
let gist_62_db = gistdb[61]
let gout_52_db = goutdb[51]
echo "s21_42_db = $&s21_42_db"
echo "s21_52_db = $&s21_52_db"
echo "s21_62_db = $&s21_62_db"
echo "s21_droop_db = $&s21_droop_db"
echo "k_min = $&k_min"
echo "delta_max = $&delta_max"
echo "s11_max_db = $&s11_max_db"
echo "s22_max_db = $&s22_max_db"
echo "gist_42_db = $&gist_42_db"
echo "gist_52_db = $&gist_52_db"
echo "gist_62_db = $&gist_62_db"
echo "gout_52_db = $&gout_52_db"
.endc
.end
