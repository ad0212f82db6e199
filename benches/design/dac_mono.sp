dac_mono: pa_dac and pa_bias, every code at DC, least step and DNL
* ============================================================================
* dac_mono.sp    DAC monotonicity over mismatch, every code
* ============================================================================
* One operating point a code, in mission mode (trim_on low), with the code
* pins set by alter so that the mismatch sample stays the same for all 32.
* The DAC's current is read where it enters VB_OUT.

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../../ip/pa_bias.sp
.include ../../ip/pa_dac.sp

.param vdd = 1.2
.csparam vdd = {vdd}

* ---------------------------------------------------------------------------
* Supply, reference and code pins
* ---------------------------------------------------------------------------
Vsup   vdd_src  0        {vdd}
Rsup   vdd_src  vdd      0.2
Iref   0        iref     50u
Rref   iref     0        1meg
Vc4    code4    0        0
Vc3    code3    0        0
Vc2    code2    0        0
Vc1    code1    0        0
Vc0    code0    0        0
Vtr    trim_on  0        0

* ---------------------------------------------------------------------------
* Device under test
* ---------------------------------------------------------------------------
XBIAS  iref vbp vb_out vb_drv vdd 0                            pa_bias
XDAC   code4 code3 code2 code1 code0 trim_on vbp dac_out vdd 0 pa_dac
Vmeas  dac_out  vb_out   0

.options method=gear reltol=1e-4

.control
let iout = vector(32)
let k = 0
while k < 32
  let level4 = vdd*(floor(k/16) % 2)
  let level3 = vdd*(floor(k/8) % 2)
  let level2 = vdd*(floor(k/4) % 2)
  let level1 = vdd*(floor(k/2) % 2)
  let level0 = vdd*(k % 2)
  alter vc4 dc = $&level4
  alter vc3 dc = $&level3
  alter vc2 dc = $&level2
  alter vc1 dc = $&level1
  alter vc0 dc = $&level0
  op
  let iout[k] = i(vmeas)
  let k = k + 1
end

* steps against the mean LSB from code 0 to code 31
let lsb  = (iout[31] - iout[0]) / 31
let step = vector(31)
let k = 0
while k < 31
  let step[k] = (iout[k+1] - iout[k]) / lsb
  let k = k + 1
end
let step_min_lsb = vecmin(step)
let dnl_max_lsb  = vecmax(abs(step - 1))
let lsb_ua       = 1e6*lsb
let code_min     = 0
let k = 0
while k < 31
  if step[k] = step_min_lsb
    let code_min = k
  end
  let k = k + 1
end
print step_min_lsb dnl_max_lsb lsb_ua code_min
.endc
.end
