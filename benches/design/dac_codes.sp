dac_codes: pa_dac currents at all 32 codes, DNL and INL
* ============================================================================
* dac_codes.sp    DAC transfer at every code, both trim_on states
* ============================================================================

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../../ip/pa_bias.sp
.include ../../ip/pa_dac.sp

.param vdd   = 1.2
.param dwell = 300n
.param edge  = 100p
.csparam dwell = {dwell}

* ---------------------------------------------------------------------------
* Supply and reference
* ---------------------------------------------------------------------------
Vsup   vdd_src  0        {vdd}
Rsup   vdd_src  vdd_l    0.2
Lsup   vdd_l    vdd      100p
Iref   0        iref     50u
Rref   iref     0        1meg

* ---------------------------------------------------------------------------
* Code counter through kit buffers
* ---------------------------------------------------------------------------
* code = floor(t/dwell) for the first 32 dwells with trim_on low, then again
* with trim_on high.
Vb0    p0  0  pulse(0 {vdd} {dwell}    {edge} {edge} {dwell-edge}    {2*dwell})
Vb1    p1  0  pulse(0 {vdd} {2*dwell}  {edge} {edge} {2*dwell-edge}  {4*dwell})
Vb2    p2  0  pulse(0 {vdd} {4*dwell}  {edge} {edge} {4*dwell-edge}  {8*dwell})
Vb3    p3  0  pulse(0 {vdd} {8*dwell}  {edge} {edge} {8*dwell-edge}  {16*dwell})
Vb4    p4  0  pulse(0 {vdd} {16*dwell} {edge} {edge} {16*dwell-edge} {32*dwell})
Vtr    pt  0  pulse(0 {vdd} {32*dwell} {edge} {edge} {64*dwell}      {128*dwell})
Rb0    p0  q0  1k
Rb1    p1  q1  1k
Rb2    p2  q2  1k
Rb3    p3  q3  1k
Rb4    p4  q4  1k
Rtr    pt  qt  1k
XB0    code0    q0  vdd 0  sg13g2_buf_1
XB1    code1    q1  vdd 0  sg13g2_buf_1
XB2    code2    q2  vdd 0  sg13g2_buf_1
XB3    code3    q3  vdd 0  sg13g2_buf_1
XB4    code4    q4  vdd 0  sg13g2_buf_1
XBT    trim_on  qt  vdd 0  sg13g2_buf_1

* ---------------------------------------------------------------------------
* Device under test
* ---------------------------------------------------------------------------
XBIAS  iref vbp vb_out vb_drv vdd 0                            pa_bias
XDAC   code4 code3 code2 code1 code0 trim_on vbp dac_out vdd 0 pa_dac
Vmeas  dac_out  vb_out   0
XCBYP  vb_out   0        cap_cmim w=115u l=116u

.options method=gear reltol=1e-4
.save i(Vmeas) v(vb_out)

.control
tran 1n 19.2u
linearize i(Vmeas)
let isrc  = i(Vmeas)
let iout  = vector(64)
let k = 0
while k < 64
  let iout[k] = isrc[(k + 1) * dwell / 1n - 5]
  let k = k + 1
end
let imid  = (iout[15] + iout[16]) / 2
let lsb   = (iout[31] - iout[0]) / 31
let dnl   = vector(31)
let inl   = vector(32)
let k = 0
while k < 32
  let inl[k] = (iout[k] - iout[0]) / lsb - k
  if k < 31
    let dnl[k] = (iout[k+1] - iout[k]) / lsb - 1
  end
  let k = k + 1
end
let k = 0
while k < 32
  let ik = iout[k] * 1e3
  let ok = iout[k+32] * 1e3
  let dk = 0
  if k < 31
    let dk = dnl[k]
  end
  let ik_inl = inl[k]
  echo "code $&k  i_ma = $&ik  i_trim_ma = $&ok  dnl_lsb = $&dk  inl_lsb = $&ik_inl"
  let k = k + 1
end
let half  = 0
let k = 0
while k < 32
  let half = half + (iout[k] - iout[k+32]) / 32
  let k = k + 1
end
let halfl = half / lsb
let dnlmax = vecmax(abs(dnl))
let inlmax = vecmax(abs(inl))
let dmin   = vecmin(dnl)
let ratio0  = iout[0] / imid
let ratio31 = iout[31] / imid
let lsbpct  = lsb / imid * 100
let imidma  = imid * 1e3
let lsbua   = lsb * 1e6
echo "dac_imid_ma = $&imidma"
echo "dac_ratio_code0 = $&ratio0"
echo "dac_ratio_code31 = $&ratio31"
echo "dac_lsb_ua = $&lsbua"
echo "dac_lsb_pct = $&lsbpct"
echo "dac_dnl_max_lsb = $&dnlmax"
echo "dac_dnl_min_lsb = $&dmin"
echo "dac_inl_max_lsb = $&inlmax"
echo "dac_trim_offset_lsb = $&halfl"
.endc
.end
