dac_alone: pa_dac alone, output current and DNL at all 32 codes
* ============================================================================
* dac_alone.sp    pa_dac code sweep into a held VB_OUT
* ============================================================================

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../ip/pa_dac.sp

.param vdd   = 1.2
.param vout  = 0.9
.param dwell = 300n
.param edge  = 100p
.csparam dwell = {dwell}

* ---------------------------------------------------------------------------
* Supply and gate reference
* ---------------------------------------------------------------------------
* The reference is pa_bias's XMPD, two unit cells, at the nominal IREF copy
* (22/18 of 50 uA).
Vsup   vdd_src  0        {vdd}
Rsup   vdd_src  vdd_l    0.2
Lsup   vdd_l    vdd      100p
Iref   vbp      0        61.1u
XMPD   vbp      vbp      vdd      vdd   sg13_lv_pmos  w=128u  l=0.5u  ng=32  as=25.52p  ad=24.32p  ps=148.8u  pd=140.2u

* ---------------------------------------------------------------------------
* Codes, binary count with trim_on high
* ---------------------------------------------------------------------------
Vb0    p0  0  pulse(0 {vdd} {dwell}    {edge} {edge} {dwell-edge}    {2*dwell})
Vb1    p1  0  pulse(0 {vdd} {2*dwell}  {edge} {edge} {2*dwell-edge}  {4*dwell})
Vb2    p2  0  pulse(0 {vdd} {4*dwell}  {edge} {edge} {4*dwell-edge}  {8*dwell})
Vb3    p3  0  pulse(0 {vdd} {8*dwell}  {edge} {edge} {8*dwell-edge}  {16*dwell})
Vb4    p4  0  pulse(0 {vdd} {16*dwell} {edge} {edge} {16*dwell-edge} {32*dwell})
Vtr    pt  0  {vdd}
Rb0    p0  code0    1k
Rb1    p1  code1    1k
Rb2    p2  code2    1k
Rb3    p3  code3    1k
Rb4    p4  code4    1k
Rtr    pt  trim_on  1k

* ---------------------------------------------------------------------------
* Device under test, output held at the reference's VB_OUT
* ---------------------------------------------------------------------------
XDAC   code4 code3 code2 code1 code0 trim_on vbp vb_out vdd 0 pa_dac
Vout   vb_out   0        {vout}

.options method=gear reltol=1e-4
.save i(Vout)

.control
tran 1n 9.6u
linearize i(Vout)
let isrc = i(Vout)
let iout = vector(32)
let k = 0
while k < 32
  let iout[k] = isrc[(k + 1) * dwell / 1n - 5]
  let k = k + 1
end
let lsb = (iout[31] - iout[0]) / 31
let dnl = vector(31)
let k = 0
while k < 31
  let dnl[k] = (iout[k+1] - iout[k]) / lsb - 1
  let k = k + 1
end
let dnlmax  = vecmax(abs(dnl))
let dnlmin  = vecmin(dnl)
let i0ma    = iout[0] * 1e3
let i31ma   = iout[31] * 1e3
let lsbua   = lsb * 1e6
echo "dac_code0_ma = $&i0ma"
echo "dac_code31_ma = $&i31ma"
echo "dac_lsb_ua = $&lsbua"
echo "dac_dnl_max_lsb = $&dnlmax"
echo "dac_dnl_min_lsb = $&dnlmin"
.endc
.end
