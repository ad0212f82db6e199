bias_zout: vb_out impedance from DC to 10 GHz at codes 0 and 31
* ============================================================================
* bias_zout.sp    vb_out impedance and load steps at codes 0 and 31
* ============================================================================

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../../ip/pa_bias.sp
.include ../../ip/pa_dac.sp

.param vdd  = 1.2
.param iload = 1m

* ---------------------------------------------------------------------------
* Supply and reference
* ---------------------------------------------------------------------------
Vsup   vdd_src  0        {vdd}
Rsup   vdd_src  vdd_l    0.2
Lsup   vdd_l    vdd      100p
Iref0  0        iref0    50u
Rref0  iref0    0        1meg
Iref31 0        iref31   50u
Rref31 iref31   0        1meg

* ---------------------------------------------------------------------------
* Code levels through kit buffers, mission mode
* ---------------------------------------------------------------------------
Vlo    lo_src   0        0
Vhi    hi_src   0        {vdd}
Rlo    lo_src   lo_q     1k
Rhi    hi_src   hi_q     1k
XBLO   lo       lo_q     vdd 0  sg13g2_buf_1
XBHI   hi       hi_q     vdd 0  sg13g2_buf_1

* ---------------------------------------------------------------------------
* Code 0 and code 31, each with its own bias and DAC
* ---------------------------------------------------------------------------
* Each vb_out carries the 20 pF centre-tap bypass of the interstage.
XB0    iref0  vbp0  vb0  vdrv0  vdd 0                pa_bias
XD0    lo lo lo lo lo lo  vbp0  vb0  vdd 0           pa_dac
XC0    vb0   0  cap_cmim w=115u l=116u
XB31   iref31 vbp31 vb31 vdrv31 vdd 0                pa_bias
XD31   hi hi hi hi hi lo  vbp31 vb31 vdd 0           pa_dac
XC31   vb31  0  cap_cmim w=115u l=116u

* ---------------------------------------------------------------------------
* Test currents
* ---------------------------------------------------------------------------
* AC 1 A into each vb_out reads as impedance. In the transient iload is
* first drawn from each node, as base current, and then pushed in, as the
* reversed base current at fast_hot.
Iz0    0  vb0   dc 0 ac 1 pwl(0 0 1u 0 1.1u {-iload} 2u {-iload} 2.1u {iload} 3u {iload})
Iz31   0  vb31  dc 0 ac 0 pwl(0 0 1u 0 1.1u {-iload} 2u {-iload} 2.1u {iload} 3u {iload})

.options method=gear reltol=1e-4
.save v(vb0) v(vb31) v(vdrv0) i(Vsup) @n.xb0.xmpv.nsg13_lv_pmos[ids]

.control
ac dec 10 1 10g
let z0  = mag(v(vb0))
meas ac z0_dc   find z0 at=1
meas ac z0_max  max  z0
meas ac z0_10g  find z0 at=10g
set z0_dc   = "$&z0_dc"
set z0_max  = "$&z0_max"
set z0_10g  = "$&z0_10g"
alter Iz0  ac = 0
alter Iz31 ac = 1
ac dec 10 1 10g
let z31 = mag(v(vb31))
meas ac z31_dc  find z31 at=1
meas ac z31_max max  z31
meas ac z31_10g find z31 at=10g
set z31_dc  = "$&z31_dc"
set z31_max = "$&z31_max"
set z31_10g = "$&z31_10g"

tran 1n 3u
let iload = 1m
meas tran v0_idle  find v(vb0)  at=0.95u
meas tran v0_src   find v(vb0)  at=1.95u
meas tran v0_snk   find v(vb0)  at=2.95u
meas tran v31_idle find v(vb31) at=0.95u
meas tran v31_src  find v(vb31) at=1.95u
meas tran v31_snk  find v(vb31) at=2.95u
meas tran vd_idle  find v(vdrv0) at=0.95u
meas tran idrv     find @n.xb0.xmpv.nsg13_lv_pmos[ids] at=0.95u
meas tran isup     find i(Vsup) at=0.95u
let idrv_ma = abs(idrv) * 1e3
let isup_ma = abs(isup) / 2 * 1e3
let r0_src  = abs(v0_idle - v0_src) / iload
let r0_snk  = abs(v0_snk - v0_idle) / iload
let r31_src = abs(v31_idle - v31_src) / iload
let r31_snk = abs(v31_snk - v31_idle) / iload

echo "bias_zout_code0_dc_ohm = $z0_dc"
echo "bias_zout_code0_max_ohm = $z0_max"
echo "bias_zout_code0_10g_ohm = $z0_10g"
echo "bias_zout_code31_dc_ohm = $z31_dc"
echo "bias_zout_code31_max_ohm = $z31_max"
echo "bias_zout_code31_10g_ohm = $z31_10g"
echo "bias_vb_out_code0_v = $&v0_idle"
echo "bias_vb_out_code31_v = $&v31_idle"
echo "bias_vb_drv_v = $&vd_idle"
echo "bias_vb_drv_current_ma = $&idrv_ma"
echo "bias_dac_vdd_current_ma = $&isup_ma"
echo "bias_rsource_code0_ohm = $&r0_src"
echo "bias_rsink_code0_ohm = $&r0_snk"
echo "bias_rsource_code31_ohm = $&r31_src"
echo "bias_rsink_code31_ohm = $&r31_snk"
.endc
.end
