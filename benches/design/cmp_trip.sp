cmp_trip: pa_cmp trip error against I_TRIM and decision time
* ============================================================================
* cmp_trip.sp    Comparator trip, decision time and off state
* ============================================================================

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../../ip/pa_cmp.sp

.param vdd   = 1.2
.param itrim = 6m

* ---------------------------------------------------------------------------
* Supplies
* ---------------------------------------------------------------------------
Vsup   vdd_src  0        {vdd}
Rsup   vdd_src  vdd_l    0.2
Lsup   vdd_l    vdd      100p
Vcsup  vcc_src  0        {vdd}
Rcsup  vcc_src  vcc_l    0.2
Lcsup  vcc_l    vcc      100p
Vicmp  vdd      vdd_cmp  0

* ---------------------------------------------------------------------------
* Tester reference into ITRIM
* ---------------------------------------------------------------------------
Itrim  0        rep      {itrim}
Rtrim  rep      0        1meg
XCPAD  rep      0        cparasitic c=200f

* ---------------------------------------------------------------------------
* Replica stand-in, 16 output units
* ---------------------------------------------------------------------------
* Units as in the output stage, 99.6 ohm ballast bypassed by 1 pF. Bases
* are driven through 20 ohm and 20 pF, as by vb_out. Vbase is rewritten by
* the control section.
Vbase  vb_src   0        pwl(0 0.85 1u 0.85)
Rbase  vb_src   rbase    20
XCB    rbase    0        cap_cmim w=115u l=116u
Virep  rep      repc     0
XQ1    repc rbase e1  0 npn13G2 Nx=1
XQ2    repc rbase e2  0 npn13G2 Nx=1
XQ3    repc rbase e3  0 npn13G2 Nx=1
XQ4    repc rbase e4  0 npn13G2 Nx=1
XQ5    repc rbase e5  0 npn13G2 Nx=1
XQ6    repc rbase e6  0 npn13G2 Nx=1
XQ7    repc rbase e7  0 npn13G2 Nx=1
XQ8    repc rbase e8  0 npn13G2 Nx=1
XQ9    repc rbase e9  0 npn13G2 Nx=1
XQ10   repc rbase e10 0 npn13G2 Nx=1
XQ11   repc rbase e11 0 npn13G2 Nx=1
XQ12   repc rbase e12 0 npn13G2 Nx=1
XQ13   repc rbase e13 0 npn13G2 Nx=1
XQ14   repc rbase e14 0 npn13G2 Nx=1
XQ15   repc rbase e15 0 npn13G2 Nx=1
XQ16   repc rbase e16 0 npn13G2 Nx=1
XR1    e1  0 0 rppd w=2u l=0.5u b=0
XR2    e2  0 0 rppd w=2u l=0.5u b=0
XR3    e3  0 0 rppd w=2u l=0.5u b=0
XR4    e4  0 0 rppd w=2u l=0.5u b=0
XR5    e5  0 0 rppd w=2u l=0.5u b=0
XR6    e6  0 0 rppd w=2u l=0.5u b=0
XR7    e7  0 0 rppd w=2u l=0.5u b=0
XR8    e8  0 0 rppd w=2u l=0.5u b=0
XR9    e9  0 0 rppd w=2u l=0.5u b=0
XR10   e10 0 0 rppd w=2u l=0.5u b=0
XR11   e11 0 0 rppd w=2u l=0.5u b=0
XR12   e12 0 0 rppd w=2u l=0.5u b=0
XR13   e13 0 0 rppd w=2u l=0.5u b=0
XR14   e14 0 0 rppd w=2u l=0.5u b=0
XR15   e15 0 0 rppd w=2u l=0.5u b=0
XR16   e16 0 0 rppd w=2u l=0.5u b=0
XCE1   e1   0 cap_cmim w=26u l=26u
XCE2   e2   0 cap_cmim w=26u l=26u
XCE3   e3   0 cap_cmim w=26u l=26u
XCE4   e4   0 cap_cmim w=26u l=26u
XCE5   e5   0 cap_cmim w=26u l=26u
XCE6   e6   0 cap_cmim w=26u l=26u
XCE7   e7   0 cap_cmim w=26u l=26u
XCE8   e8   0 cap_cmim w=26u l=26u
XCE9   e9   0 cap_cmim w=26u l=26u
XCE10  e10  0 cap_cmim w=26u l=26u
XCE11  e11  0 cap_cmim w=26u l=26u
XCE12  e12  0 cap_cmim w=26u l=26u
XCE13  e13  0 cap_cmim w=26u l=26u
XCE14  e14  0 cap_cmim w=26u l=26u
XCE15  e15  0 cap_cmim w=26u l=26u
XCE16  e16  0 cap_cmim w=26u l=26u

* Twin of the replica with its collectors at vcc. Its current at the trip is
* what the replica carries at the Vce of the output stage.
Vitwin vcc      twinc    0
XQT1   twinc rbase t1   0 npn13G2 Nx=1
XQT2   twinc rbase t2   0 npn13G2 Nx=1
XQT3   twinc rbase t3   0 npn13G2 Nx=1
XQT4   twinc rbase t4   0 npn13G2 Nx=1
XQT5   twinc rbase t5   0 npn13G2 Nx=1
XQT6   twinc rbase t6   0 npn13G2 Nx=1
XQT7   twinc rbase t7   0 npn13G2 Nx=1
XQT8   twinc rbase t8   0 npn13G2 Nx=1
XQT9   twinc rbase t9   0 npn13G2 Nx=1
XQT10  twinc rbase t10  0 npn13G2 Nx=1
XQT11  twinc rbase t11  0 npn13G2 Nx=1
XQT12  twinc rbase t12  0 npn13G2 Nx=1
XQT13  twinc rbase t13  0 npn13G2 Nx=1
XQT14  twinc rbase t14  0 npn13G2 Nx=1
XQT15  twinc rbase t15  0 npn13G2 Nx=1
XQT16  twinc rbase t16  0 npn13G2 Nx=1
XRT1   t1   0 0 rppd w=2u l=0.5u b=0
XRT2   t2   0 0 rppd w=2u l=0.5u b=0
XRT3   t3   0 0 rppd w=2u l=0.5u b=0
XRT4   t4   0 0 rppd w=2u l=0.5u b=0
XRT5   t5   0 0 rppd w=2u l=0.5u b=0
XRT6   t6   0 0 rppd w=2u l=0.5u b=0
XRT7   t7   0 0 rppd w=2u l=0.5u b=0
XRT8   t8   0 0 rppd w=2u l=0.5u b=0
XRT9   t9   0 0 rppd w=2u l=0.5u b=0
XRT10  t10  0 0 rppd w=2u l=0.5u b=0
XRT11  t11  0 0 rppd w=2u l=0.5u b=0
XRT12  t12  0 0 rppd w=2u l=0.5u b=0
XRT13  t13  0 0 rppd w=2u l=0.5u b=0
XRT14  t14  0 0 rppd w=2u l=0.5u b=0
XRT15  t15  0 0 rppd w=2u l=0.5u b=0
XRT16  t16  0 0 rppd w=2u l=0.5u b=0
XCT1   t1   0 cap_cmim w=26u l=26u
XCT2   t2   0 cap_cmim w=26u l=26u
XCT3   t3   0 cap_cmim w=26u l=26u
XCT4   t4   0 cap_cmim w=26u l=26u
XCT5   t5   0 cap_cmim w=26u l=26u
XCT6   t6   0 cap_cmim w=26u l=26u
XCT7   t7   0 cap_cmim w=26u l=26u
XCT8   t8   0 cap_cmim w=26u l=26u
XCT9   t9   0 cap_cmim w=26u l=26u
XCT10  t10  0 cap_cmim w=26u l=26u
XCT11  t11  0 cap_cmim w=26u l=26u
XCT12  t12  0 cap_cmim w=26u l=26u
XCT13  t13  0 cap_cmim w=26u l=26u
XCT14  t14  0 cap_cmim w=26u l=26u
XCT15  t15  0 cap_cmim w=26u l=26u
XCT16  t16  0 cap_cmim w=26u l=26u

* ---------------------------------------------------------------------------
* trim_on and the comparator, loaded by a kit buffer
* ---------------------------------------------------------------------------
Vtrim  trim_src 0        pwl(0 {vdd} 1u {vdd})
Rtrs   trim_src trim_q   1k
XBT    trim_on  trim_q   vdd 0 sg13g2_buf_1
XDUT   rep vcc trim_on cmp vdd_cmp 0 pa_cmp
XBC    cmp_q    cmp      vdd 0 sg13g2_buf_1

.options method=gear reltol=1e-4
.save v(rep) v(vcc) v(cmp) v(vb_src) i(Virep) i(Vitwin) i(Vicmp) i(Vcsup)

.control
let vddv  = @Vsup[dc]
let itrim = @Itrim[dc]
let lsb   = itrim * 0.6 / 31
let small = lsb / 8
let half  = vddv / 2
set vddv  = "$&vddv"
set itrim = "$&itrim"
set lsb   = "$&lsb"
set small = "$&small"
set half  = "$&half"

* ---------------------------------------------------------------- trip point
* A fast ramp of the replica bases finds the trip roughly, then slow ramps
* through it in both directions give the trip current.
alter @Vbase[pwl] = [ 0 0.78 0.2u 0.78 3.2u 0.98 ]
tran 2n 3.2u
meas tran t_c    when v(cmp)=$half rise=1
meas tran vbtrip find v(vb_src) at=t_c
let vlo = vbtrip - 12m
let vhi = vbtrip + 12m
set vlo = "$&vlo"
set vhi = "$&vhi"
alter @Vbase[pwl] = [ 0 $vlo 0.2u $vlo 10.2u $vhi 10.4u $vhi 20.4u $vlo ]
tran 2n 20.4u
let irep  = i(Virep)
let iin   = $itrim - v(rep) / 1meg
let vdrep = v(rep) - v(vcc)
meas tran t_up    when v(cmp)=$half rise=1
meas tran t_dn    when v(cmp)=$half fall=1
meas tran irep_up find irep at=t_up
meas tran irep_dn find irep at=t_dn
meas tran itw_up  find i(Vitwin) at=t_up
meas tran itw_dn  find i(Vitwin) at=t_dn
meas tran iin_up  find iin at=t_up
meas tran iin_dn  find iin at=t_dn
meas tran vb_up   find v(vb_src) at=t_up
meas tran vb_dn   find v(vb_src) at=t_dn
meas tran vrep_up find vdrep at=t_up
meas tran vrep_dn find vdrep at=t_dn
meas tran ia      find i(Vitwin) at=5u
meas tran ib      find i(Vitwin) at=6u
meas tran va      find v(vb_src) at=5u
meas tran vb      find v(vb_src) at=6u
let slope        = (ib - ia) / (vb - va)
let err_up       = irep_up - iin_up
let err_dn       = irep_dn - iin_dn
let trip_err_ua  = (err_up + err_dn) / 2 * 1e6
let trip_err_pct = trip_err_ua * 1e-6 / $itrim * 100
let vce_err_ua   = ((itw_up - iin_up) + (itw_dn - iin_dn)) / 2 * 1e6
let vce_err_pct  = vce_err_ua * 1e-6 / $itrim * 100
set vce_err_ua   = "$&vce_err_ua"
set vce_err_pct  = "$&vce_err_pct"
let trip_hyst_ua = (err_up - err_dn) * 1e6
let trip_vrep_mv = (vrep_up + vrep_dn) / 2 * 1e3
let slope_ms     = slope * 1e3
set trip_err_ua  = "$&trip_err_ua"
set trip_err_pct = "$&trip_err_pct"
set trip_hyst_ua = "$&trip_hyst_ua"
set trip_vrep_mv = "$&trip_vrep_mv"
set slope_ms     = "$&slope_ms"

* ---------------------------------------------------------------- decisions
* 200 ns a level: -30% to start from a clamped rep, then +1 LSB, -1/8 LSB,
* -1 LSB, +1/8 LSB, -15%, +1/8 LSB, -30%, +1/8 LSB, +30%, -1/8 LSB. Base
* levels come from the slope near the trip and, for the larger steps, from
* the exponential law of the units.
let vbt  = (vb_up + vb_dn) / 2
let it   = (irep_up + irep_dn) / 2
let vp1  = vbt + $lsb / slope
let vm8  = vbt - $small / slope
let vm1  = vbt - $lsb / slope
let vp8  = vbt + $small / slope
let vm15 = vbt + 0.0259 * ln(0.85) - 0.15 * it / 16 * 130
let vm30 = vbt + 0.0259 * ln(0.7) - 0.3 * it / 16 * 130
let vp30 = vbt + 0.0259 * ln(1.3) + 0.3 * it / 16 * 130
let lv   = vector(11)
let lv[0]  = vm30
let lv[1]  = vp1
let lv[2]  = vm8
let lv[3]  = vm1
let lv[4]  = vp8
let lv[5]  = vm15
let lv[6]  = vp8
let lv[7]  = vm30
let lv[8]  = vp8
let lv[9]  = vp30
let lv[10] = vm8
let pw = vector(44)
let k = 0
while k < 11
  let pw[4*k]   = k * 200n + 1n
  let pw[4*k+1] = lv[k]
  let pw[4*k+2] = (k + 1) * 200n
  let pw[4*k+3] = lv[k]
  let k = k + 1
end
let pw[0] = 0
alter @Vbase[pwl] = pw
tran 0.1n 2.2u
let irep = i(Virep)
meas tran td1      when v(cmp)=$half fall=1 from=0.4u
meas tran td2      when v(cmp)=$half rise=1 from=0.8u
meas tran td3      when v(cmp)=$half rise=1 from=1.2u
meas tran td4      when v(cmp)=$half rise=1 from=1.6u
meas tran td5      when v(cmp)=$half fall=1 from=2.0u
meas tran vrep_p15 max v(rep) from=1.0u to=1.2u
meas tran vrep_s15 find v(rep) at=1.19u
meas tran vrep_p30 max v(rep) from=1.4u to=1.6u
meas tran vrep_s30 find v(rep) at=1.59u
meas tran vrep_min min v(rep) from=1.8u to=2.0u
meas tran irep_m15 find irep at=1.19u
meas tran irep_m30 find irep at=1.59u
meas tran irep_p30 find irep at=1.99u
meas tran itw_m8  find i(Vitwin) at=0.59u
meas tran itw_p8  find i(Vitwin) at=0.99u
let od_m8_ua = (itw_m8 - $itrim) * 1e6
let od_p8_ua = (itw_p8 - $itrim) * 1e6
set od_m8_ua = "$&od_m8_ua"
set od_p8_ua = "$&od_p8_ua"
let tfall_small_ns = (td1 - 0.4005u) * 1e9
let trise_small_ns = (td2 - 0.8005u) * 1e9
let trise_c15_ns   = (td3 - 1.2005u) * 1e9
let trise_c30_ns   = (td4 - 1.6005u) * 1e9
let tfall_sat_ns   = (td5 - 2.0005u) * 1e9
let clamp15_ma     = ($itrim - irep_m15) * 1e3
let clamp30_ma     = ($itrim - irep_m30) * 1e3
let sat_ma         = (irep_p30 - $itrim) * 1e3
set tfall_small_ns = "$&tfall_small_ns"
set trise_small_ns = "$&trise_small_ns"
set trise_c15_ns   = "$&trise_c15_ns"
set trise_c30_ns   = "$&trise_c30_ns"
set tfall_sat_ns   = "$&tfall_sat_ns"
set clamp15_ma     = "$&clamp15_ma"
set clamp30_ma     = "$&clamp30_ma"
set sat_ma         = "$&sat_ma"
set vrep_p15       = "$&vrep_p15"
set vrep_s15       = "$&vrep_s15"
set vrep_p30       = "$&vrep_p30"
set vrep_s30       = "$&vrep_s30"
set vrep_min       = "$&vrep_min"

* ---------------------------------------------------------------- off state
alter @Vbase[pwl] = [ 0 0 1u 0 ]
alter @Vtrim[pwl] = [ 0 $vddv 0.2u $vddv 0.201u 0 1u 0 ]
alter Itrim dc = 0
tran 1n 1u
meas tran ioff_vdd find i(Vicmp) at=0.9u
meas tran vcmp_off find v(cmp) at=0.9u
meas tran vrep_off find v(rep) at=0.9u
let off_idd_ua = abs(ioff_vdd) * 1e6
let off_cmp_mv = vcmp_off * 1e3

echo "cmp_trip_err_ua = $trip_err_ua"
echo "cmp_trip_err_pct = $trip_err_pct"
echo "cmp_trip_err_at_vcc_ua = $vce_err_ua"
echo "cmp_trip_err_at_vcc_pct = $vce_err_pct"
echo "cmp_trip_hyst_ua = $trip_hyst_ua"
echo "cmp_trip_vrep_mv = $trip_vrep_mv"
echo "cmp_replica_slope_ms = $slope_ms"
echo "cmp_small_step_low_ua = $od_m8_ua"
echo "cmp_small_step_high_ua = $od_p8_ua"
echo "cmp_tfall_small_ns = $tfall_small_ns"
echo "cmp_trise_small_ns = $trise_small_ns"
echo "cmp_trise_after_15pct_ns = $trise_c15_ns"
echo "cmp_trise_after_30pct_ns = $trise_c30_ns"
echo "cmp_tfall_after_sat_ns = $tfall_sat_ns"
echo "cmp_clamp_15pct_excess_ma = $clamp15_ma"
echo "cmp_vrep_15pct_peak_v = $vrep_p15"
echo "cmp_vrep_15pct_settled_v = $vrep_s15"
echo "cmp_clamp_30pct_excess_ma = $clamp30_ma"
echo "cmp_vrep_30pct_peak_v = $vrep_p30"
echo "cmp_vrep_30pct_settled_v = $vrep_s30"
echo "cmp_sat_excess_ma = $sat_ma"
echo "cmp_vrep_min_v = $vrep_min"
echo "cmp_off_idd_ua = $&off_idd_ua"
echo "cmp_off_cmp_mv = $&off_cmp_mv"
echo "cmp_off_vrep_v = $&vrep_off"
.endc
.end
