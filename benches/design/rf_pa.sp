rf chain power sweep at 52 GHz
*******************************************************************************
* rf_pa.sp  stepped-power transient at 52 GHz, Pout, PAE, Vce, Ib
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

* --- drive: two 50 ohm sources in antiphase ------------------------------------

* Eleven steps of available power, -30 to +4 dBm as the sign-off pa bench
* reaches, each 0.5 ns of settling and 20 periods of measurement. The source
* amplitude is sqrt(200 Pav).
bamp    amp     0       v = pwl(time,
+ 0, 0, 5.0000e-11, 0.01414,
+ 8.8462e-10, 0.01414, 9.3462e-10, 0.03166,
+ 1.7692e-09, 0.03166, 1.8192e-09, 0.07088,
+ 2.6538e-09, 0.07088, 2.7038e-09, 0.11233,
+ 3.5385e-09, 0.11233, 3.5885e-09, 0.15868,
+ 4.4231e-09, 0.15868, 4.4731e-09, 0.22414,
+ 5.3077e-09, 0.22414, 5.3577e-09, 0.28217,
+ 6.1923e-09, 0.28217, 6.2423e-09, 0.35523,
+ 7.0769e-09, 0.35523, 7.1269e-09, 0.44721,
+ 7.9615e-09, 0.44721, 8.0115e-09, 0.56301,
+ 8.8462e-09, 0.56301, 8.8962e-09, 0.70877,
+ 9.7308e-09, 0.70877)
bsp     src_p   0       v = v(amp)*sin(3.267256e+11*time)
bsn     src_n   0       v = -v(amp)*sin(3.267256e+11*time)
rsp     src_p   rfin_p  50
rsn     src_n   rfin_n  50
rlo     rfout   0       50

* --- rf chain, mission mode; vmob reads the output-pair base current -----------

vmob    vb_out  vb_ist  0
xdrv    rfin_p  rfin_n  dc_p  dc_n  vb_drv  0                 pa_drv
xist    dc_p    dc_n    ob_p  ob_n  vcc     vb_ist  0         pa_ist
xout    qb_p    qb_n    qc_p  qc_n  vb_out  vcc     0  vdd 0 0 0  pa_out
xbus    ob_p    ob_n    oc_p  oc_n  qb_p  qb_n  qc_p  qc_n  pa_out_bus
xwire   qb_p    qb_n    qc_p  qc_n  0                         pa_out_wires
xonet   oc_p    oc_n    rfout vcc   0                         pa_onet

.control
save v(rfout) i(vvcc) i(vvdd) i(vmob) v(qc_p) v(qc_n) v(xout.xu00.e)
+ v(xdrv.base_p) v(xdrv.base_n) v(dc_p) v(dc_n) v(qb_p) v(qb_n) v(vb_out) v(xdrv.xp0.e)
tran 0.5p 9730.8p 0 0.5p
linearize
let dt = 0.5e-12
let vsup = @vvcc[dc]
let w0 = 2*pi*5.200000e+10
let vc = v(rfout)*cos(w0*time)
let vs = v(rfout)*sin(w0*time)
let vcep = v(qc_p) - v(xout.xu00.e)
let vcen = v(qc_n) - v(xout.xu00.e)
let vdb = v(xdrv.base_p) - v(xdrv.base_n)
let vdc = v(dc_p) - v(dc_n)
let vob = v(qb_p) - v(qb_n)
let voc = v(qc_p) - v(qc_n)
compose pin_rel values 0 7 14 18 21 24 26 28 30 32 34
let pin_dbm = pin_rel - 30
let nstep = 11
let pout_dbm = vector(nstep)*0
let pae_pct = vector(nstep)*0
let vce_min = vector(nstep)*0
let vce_max = vector(nstep)*0
let ibase = vector(nstep)*0
let icc = vector(nstep)*0

* per step: fundamental into 50 ohm, both supplies, Pin as the available power
let k = 0
while k < nstep
  let n1 = floor((5.0000e-10 + k*8.846154e-10)/dt)
  let n2 = n1 + floor(3.846154e-10/dt) - 1
  let a = 2*mean(vc[n1,n2])
  let b = 2*mean(vs[n1,n2])
  let po = (a^2 + b^2)/100
  let pdc = -vsup*(mean(i(vvcc)[n1,n2]) + mean(i(vvdd)[n1,n2]))
  let pav = 1e-3*10^(pin_dbm[k]/10)
  let pout_dbm[k] = 10*log10(po/1e-3)
  let pae_pct[k] = 100*(po - pav)/pdc
  let vce_min[k] = min(vecmin(vcep[n1,n2]), vecmin(vcen[n1,n2]))
  let vce_max[k] = max(vecmax(vcep[n1,n2]), vecmax(vcen[n1,n2]))
  let ibase[k] = 1e6*mean(i(vmob)[n1,n2])
  let icc[k] = -1000*mean(i(vvcc)[n1,n2])
  let pk = pout_dbm[k]
  let pe = pae_pct[k]
  let vm = vce_min[k]
  let ib = ibase[k]
  let ic = icc[k]
  let pn = pin_dbm[k]
  echo "step $&k pin_dbm $&pn pout_dbm $&pk pae_pct $&pe vce_min_v $&vm ibase_ua $&ib icc_ma $&ic"

* stage by stage: differential fundamentals at the driver bases, driver
* collectors, output bases and output collectors, and the output bias
  let xdb = 2*sqrt(mean(vdb[n1,n2]*cos(w0*time[n1,n2]))^2 + mean(vdb[n1,n2]*sin(w0*time[n1,n2]))^2)
  let xdc = 2*sqrt(mean(vdc[n1,n2]*cos(w0*time[n1,n2]))^2 + mean(vdc[n1,n2]*sin(w0*time[n1,n2]))^2)
  let xob = 2*sqrt(mean(vob[n1,n2]*cos(w0*time[n1,n2]))^2 + mean(vob[n1,n2]*sin(w0*time[n1,n2]))^2)
  let xoc = 2*sqrt(mean(voc[n1,n2]*cos(w0*time[n1,n2]))^2 + mean(voc[n1,n2]*sin(w0*time[n1,n2]))^2)
  let xro = sqrt(a^2 + b^2)
  let g_drv = 20*log10(xdc/xdb)
  let vin = 1000*xdb
  let g_ist = 20*log10(xob/xdc)
  let g_out = 20*log10(xoc/xob)
  let g_onet = 20*log10(xro/xoc)
  let v_be = 1000*(mean(v(vb_out)[n1,n2]) - mean(v(xout.xu00.e)[n1,n2]))
  let ve_out = 1000*mean(v(xout.xu00.e)[n1,n2])
  let ve_drv = 1000*mean(v(xdrv.xp0.e)[n1,n2])
  let vbo = 1000*mean(v(vb_out)[n1,n2])
  echo "stage $&k vin_mv $&vin g_drv_db $&g_drv g_ist_db $&g_ist g_out_db $&g_out g_onet_db $&g_onet"
  echo "bias $&k vb_out_mv $&vbo ve_out_mv $&ve_out ve_drv_mv $&ve_drv vbe_out_mv $&v_be"
  let k = k + 1
end

* saturated point: the step of greatest output power
let psat_dbm = vecmax(pout_dbm)
let pae_peak_pct = vecmax(pae_pct)
let vce_peak_v = vecmax(vce_max)
let ksat = 0
let k = 0
while k < nstep
  if pout_dbm[k] = psat_dbm
    let ksat = k
  end
  let k = k + 1
end
let vce_min_sat_v = vce_min[ksat]
let ibase_sat_ua = ibase[ksat]
let gain_ss_db = pout_dbm[0] - pin_dbm[0]

* output where the least Vce reaches 0.4 V, the model card's limit
let pout_vce04_dbm = pout_dbm[nstep - 1]
let pae_vce04_pct = pae_pct[nstep - 1]
let k = nstep - 1
while k > 0
  if vce_min[k] < 0.4 and vce_min[k - 1] >= 0.4
    let x = (vce_min[k - 1] - 0.4)/(vce_min[k - 1] - vce_min[k])
    let pout_vce04_dbm = pout_dbm[k - 1] + x*(pout_dbm[k] - pout_dbm[k - 1])
    let pae_vce04_pct = pae_pct[k - 1] + x*(pae_pct[k] - pae_pct[k - 1])
  end
  let k = k - 1
end
echo "psat_dbm = $&psat_dbm"
echo "pae_peak_pct = $&pae_peak_pct"
echo "vce_min_sat_v = $&vce_min_sat_v"
echo "vce_peak_v = $&vce_peak_v"
echo "ibase_sat_ua = $&ibase_sat_ua"
echo "gain_ss_db = $&gain_ss_db"
echo "pout_vce04_dbm = $&pout_vce04_dbm"
echo "pae_vce04_pct = $&pae_vce04_pct"
.endc
.end
