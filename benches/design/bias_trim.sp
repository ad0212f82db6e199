bias_trim: bias, DAC and comparator with the output stage
* ============================================================================
* bias_trim.sp    Code sweep, comparator flip and a search at TCLK rate
* ============================================================================

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../../ip/pa_bias.sp
.include ../../ip/pa_dac.sp
.include ../../ip/pa_cmp.sp
.include ../../ip/pa_out.sp

.param vdd   = 1.2
.param itrim = 6m
.csparam itrim = {itrim}

* ---------------------------------------------------------------------------
* Supplies, IREF and ITRIM
* ---------------------------------------------------------------------------
* The tester turns ITRIM on 10 ns after trim_on rises and off with it.
Vsup   vdd_src  0        {vdd}
Rsup   vdd_src  vdd_l    0.2
Lsup   vdd_l    vdd      100p
Vcsup  vcc_src  0        {vdd}
Rcsup  vcc_src  vcc_l    0.2
Lcsup  vcc_l    vcc      100p
Iref   0        iref     50u
Rref   iref     0        1meg
Itrim  0        rep      pwl(0 0 1u 0)
Rtrim  rep      0        1meg
XCPAD  rep      0        cparasitic c=200f

* ---------------------------------------------------------------------------
* Codes and trim_on through kit buffers
* ---------------------------------------------------------------------------
* The control section writes every PWL below.
Vb0    p0  0  pwl(0 0 1u 0)
Vb1    p1  0  pwl(0 0 1u 0)
Vb2    p2  0  pwl(0 0 1u 0)
Vb3    p3  0  pwl(0 0 1u 0)
Vb4    p4  0  pwl(0 0 1u 0)
Vtr    pt  0  pwl(0 0 1u 0)
Rb0    p0  q0  1k
Rb1    p1  q1  1k
Rb2    p2  q2  1k
Rb3    p3  q3  1k
Rb4    p4  q4  1k
Rtr    pt  qt  1k
XB0    code0    q0       vdd 0  sg13g2_buf_1
XB1    code1    q1       vdd 0  sg13g2_buf_1
XB2    code2    q2       vdd 0  sg13g2_buf_1
XB3    code3    q3       vdd 0  sg13g2_buf_1
XB4    code4    q4       vdd 0  sg13g2_buf_1
XBT    trim_on  qt       vdd 0  sg13g2_buf_1
XBC    cmp_q    cmp      vdd 0  sg13g2_buf_1

* ---------------------------------------------------------------------------
* Bias, DAC and comparator
* ---------------------------------------------------------------------------
XBIAS  iref vbp vb_out vb_drv vdd 0                           pa_bias
XDAC   code4 code3 code2 code1 code0 trim_on vbp vb_out vdd 0 pa_dac
XCMP   rep vcc trim_on cmp vdd 0                              pa_cmp
XCBYP  vb_out   0        cap_cmim w=115u l=116u

* ---------------------------------------------------------------------------
* Output stage with its replica, bases held at vb_out
* ---------------------------------------------------------------------------
Viop   vcc      col_p    0
Vion   vcc      col_n    0
Virep  rep      rep_pin  0
XOUT   vb_out vb_out col_p col_n vb_out rep_pin trim_on vdd 0 0 0 pa_out

.options method=gear reltol=1e-4
.save i(Viop) i(Vion) i(Virep) v(cmp) v(rep) v(vb_out) i(Vsup)

.control
setplot const
let vddv  = @Vsup[dc]
let edge  = 100p
let istat = vector(32)
let cstat = vector(32)
let flip  = -1
let lsb_out = 0
let sar   = vector(7)
let wrong  = 0
let settle = 0

* ---------------------------------------------------------------- code sweep
* 32 codes with trim_on high, then 32 with trim_on low, 300 ns a code.
let dwell = 300n
let nseg  = 64
let codes = vector(64)
let trims = vector(64)
let k = 0
while k < 64
  let codes[k] = k - 32 * floor(k / 32)
  let trims[k] = k lt 32
  let k = k + 1
end
let pw0 = vector(4 * nseg)
let pw1 = vector(4 * nseg)
let pw2 = vector(4 * nseg)
let pw3 = vector(4 * nseg)
let pw4 = vector(4 * nseg)
let pwt = vector(4 * nseg)
let k = 0
while k < nseg
  let t0 = k * dwell
  let cc = codes[k]
  let b0 = cc - 2 * floor(cc / 2)
  let b1 = floor(cc / 2) - 2 * floor(cc / 4)
  let b2 = floor(cc / 4) - 2 * floor(cc / 8)
  let b3 = floor(cc / 8) - 2 * floor(cc / 16)
  let b4 = floor(cc / 16)
  let pw0[4*k] = t0 + edge
  let pw0[4*k+1] = b0 * vddv
  let pw0[4*k+2] = t0 + dwell
  let pw0[4*k+3] = b0 * vddv
  let pw1[4*k] = t0 + edge
  let pw1[4*k+1] = b1 * vddv
  let pw1[4*k+2] = t0 + dwell
  let pw1[4*k+3] = b1 * vddv
  let pw2[4*k] = t0 + edge
  let pw2[4*k+1] = b2 * vddv
  let pw2[4*k+2] = t0 + dwell
  let pw2[4*k+3] = b2 * vddv
  let pw3[4*k] = t0 + edge
  let pw3[4*k+1] = b3 * vddv
  let pw3[4*k+2] = t0 + dwell
  let pw3[4*k+3] = b3 * vddv
  let pw4[4*k] = t0 + edge
  let pw4[4*k+1] = b4 * vddv
  let pw4[4*k+2] = t0 + dwell
  let pw4[4*k+3] = b4 * vddv
  let pwt[4*k] = t0 + edge
  let pwt[4*k+1] = trims[k] * vddv
  let pwt[4*k+2] = t0 + dwell
  let pwt[4*k+3] = trims[k] * vddv
  let k = k + 1
end
let pw0[0] = 0
let pw1[0] = 0
let pw2[0] = 0
let pw3[0] = 0
let pw4[0] = 0
let pwt[0] = 10n
let pwi = vector(12)
let pwi[0]  = 0
let pwi[1]  = 0
let pwi[2]  = 20n
let pwi[3]  = 0
let pwi[4]  = 30n
let pwi[5]  = itrim
let pwi[6]  = 32 * dwell
let pwi[7]  = itrim
let pwi[8]  = 32 * dwell + 1n
let pwi[9]  = 0
let pwi[10] = 64 * dwell
let pwi[11] = 0
alter @Vb0[pwl] = pw0
alter @Vb1[pwl] = pw1
alter @Vb2[pwl] = pw2
alter @Vb3[pwl] = pw3
alter @Vb4[pwl] = pw4
alter @Vtr[pwl] = pwt
alter @Itrim[pwl] = pwi
tran 1n 19.2u
linearize i(Viop) i(Vion) i(Virep) v(cmp) i(Vsup)
let iout  = i(Viop) + i(Vion)
let irep  = i(Virep)
let vcmp  = v(cmp)
let isup  = i(Vsup)
let k = 0
while k < 32
  let n  = (k + 1) * dwell / 1n - 5
  let istat[k] = iout[n]
  let cstat[k] = vcmp[n] / vddv gt 0.5
  let io = iout[n] * 1e3
  let ir = irep[n] * 1e3
  let im = iout[n + 32 * dwell / 1n] * 1e3
  let lvl = vcmp[n] / vddv
  echo "code $&k  iout_trim_ma = $&io  irep_ma = $&ir  cmp = $&lvl  iout_mission_ma = $&im"
  if flip < 0
    if lvl > 0.5
      let flip = k
    end
  end
  let k = k + 1
end
let target  = 3 * itrim
let found   = flip - 1
let nb      = flip * dwell / 1n - 5
let im_f    = iout[nb + 32 * dwell / 1n]
let im_mid  = (iout[(16 + 32) * dwell / 1n - 5] + iout[(17 + 32) * dwell / 1n - 5]) / 2
let lsb_out = (iout[64 * dwell / 1n - 5] - iout[33 * dwell / 1n - 5]) / 31
let trim_err_pct = (im_f / target - 1) * 100
let untrim_pct   = (im_mid / (1.05 * target) - 1) * 100
let lsb_out_pct  = lsb_out / target * 100
let ratio_pct    = (iout[nb] / irep[nb] / 3 - 1) * 100
let supply_ma    = -isup[(16 + 32) * dwell / 1n - 5] * 1e3
let im_f_ma      = im_f * 1e3
let im_mid_ma    = im_mid * 1e3
set flip         = "$&flip"
set found        = "$&found"
set im_f_ma      = "$&im_f_ma"
set trim_err_pct = "$&trim_err_pct"
set im_mid_ma    = "$&im_mid_ma"
set untrim_pct   = "$&untrim_pct"
set lsb_out_pct  = "$&lsb_out_pct"
set ratio_pct    = "$&ratio_pct"
set supply_ma    = "$&supply_ma"

* ---------------------------------------------------------------- search
* The MSB-first search of the trim logic with the static decisions above,
* 100 ns a code after one settling period at code 16, which also covers
* trim_on and ITRIM turning on. Each decision is
* sampled 95 ns after its code and the output current 80 ns after it.
setplot const
let tclk  = 100n
let res   = 16
let trial = 16
let sar[0] = 16
let sar[1] = 16
let k = 2
while k < 7
  if cstat[res] > 0.5
    let res = res - trial
  end
  let trial = trial / 2
  if trial >= 1
    let res = res + trial
  end
  let sar[k] = res
  let k = k + 1
end
let nseg = 7
let pw0 = vector(4 * nseg)
let pw1 = vector(4 * nseg)
let pw2 = vector(4 * nseg)
let pw3 = vector(4 * nseg)
let pw4 = vector(4 * nseg)
let pwt = vector(4)
let k = 0
while k < nseg
  let t0 = k * tclk
  let cc = sar[k]
  let b0 = cc - 2 * floor(cc / 2)
  let b1 = floor(cc / 2) - 2 * floor(cc / 4)
  let b2 = floor(cc / 4) - 2 * floor(cc / 8)
  let b3 = floor(cc / 8) - 2 * floor(cc / 16)
  let b4 = floor(cc / 16)
  let pw0[4*k] = t0 + edge
  let pw0[4*k+1] = b0 * vddv
  let pw0[4*k+2] = t0 + tclk
  let pw0[4*k+3] = b0 * vddv
  let pw1[4*k] = t0 + edge
  let pw1[4*k+1] = b1 * vddv
  let pw1[4*k+2] = t0 + tclk
  let pw1[4*k+3] = b1 * vddv
  let pw2[4*k] = t0 + edge
  let pw2[4*k+1] = b2 * vddv
  let pw2[4*k+2] = t0 + tclk
  let pw2[4*k+3] = b2 * vddv
  let pw3[4*k] = t0 + edge
  let pw3[4*k+1] = b3 * vddv
  let pw3[4*k+2] = t0 + tclk
  let pw3[4*k+3] = b3 * vddv
  let pw4[4*k] = t0 + edge
  let pw4[4*k+1] = b4 * vddv
  let pw4[4*k+2] = t0 + tclk
  let pw4[4*k+3] = b4 * vddv
  let k = k + 1
end
let pw0[0] = 0
let pw1[0] = 0
let pw2[0] = 0
let pw3[0] = 0
let pw4[0] = 0
let pwt[0] = 10n
let pwt[1] = 0
let pwt[2] = 10n + edge
let pwt[3] = vddv
let pwi = vector(6)
let pwi[0] = 20n
let pwi[1] = 0
let pwi[2] = 30n
let pwi[3] = itrim
let pwi[4] = 700n
let pwi[5] = itrim
alter @Itrim[pwl] = pwi
alter @Vb0[pwl] = pw0
alter @Vb1[pwl] = pw1
alter @Vb2[pwl] = pw2
alter @Vb3[pwl] = pw3
alter @Vb4[pwl] = pw4
alter @Vtr[pwl] = pwt
tran 0.1n 700n
linearize i(Viop) i(Vion) v(cmp)
let iout = i(Viop) + i(Vion)
let vcmp = v(cmp)
let k = 1
while k < 7
  let cc  = sar[k]
  let n95 = (k * tclk + 95n) / 0.1n
  let n80 = (k * tclk + 80n) / 0.1n
  let dec = vcmp[n95] / vddv gt 0.5
  if k < 6
    if dec ne cstat[cc]
      let wrong = wrong + 1
    end
  end
  let err8 = abs(iout[n80] - istat[cc]) / (lsb_out / 8)
  if err8 > settle
    let settle = err8
  end
  echo "search step $&k  code = $&cc  cmp = $&dec  settle_eighths = $&err8"
  let k = k + 1
end
let sar_final = sar[6]

echo "trim_flip_code = $flip"
echo "trim_found_code = $found"
echo "trim_search_code = $&sar_final"
echo "trim_search_wrong_decisions = $&wrong"
echo "trim_settle_80ns_eighth_lsb = $&settle"
echo "trim_iout_mission_ma = $im_f_ma"
echo "trim_err_pct = $trim_err_pct"
echo "trim_iout_mid_code_ma = $im_mid_ma"
echo "trim_untrimmed_pct = $untrim_pct"
echo "trim_lsb_out_pct = $lsb_out_pct"
echo "trim_replica_ratio_err_pct = $ratio_pct"
echo "trim_vdd_current_mid_ma = $supply_ma"
.endc
.end
