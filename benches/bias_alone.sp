bias_alone: pa_bias alone, VB_OUT impedance and reference currents
* ============================================================================
* bias_alone.sp    pa_bias with its DAC current and bypass
* ============================================================================

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../ip/pa_bias.sp

.param vdd   = 1.2
.param idac  = 3.11m

* ---------------------------------------------------------------------------
* Supply and reference
* ---------------------------------------------------------------------------
Vsup   vdd_src  0        {vdd}
Rsup   vdd_src  vdd_l    0.2
Lsup   vdd_l    vdd      100p
Iref   0        iref     50u
Rref   iref     0        1meg

* ---------------------------------------------------------------------------
* DAC current and the next stage
* ---------------------------------------------------------------------------
* The DAC's output is a cascoded current source, so its mid-code current
* stands in as a high-impedance source. The DAC's own vbp load is one
* unit-cell pair, as XMPD.
XBIAS  iref vbp vb_out vb_drv vdd 0  pa_bias
Idac   0        vb_out   dc {idac} ac 1
XCBYP  vb_out   0        cap_cmim w=115u l=116u

.options method=gear reltol=1e-4
.save v(vb_out) v(vbp) v(vb_drv) i(Vsup)

.control
op
let vout   = v(vb_out)
let vbpv   = v(vbp)
let vdrv   = v(vb_drv)
let isup   = -i(Vsup) * 1e3
echo "vb_out_v = $&vout"
echo "vbp_v = $&vbpv"
echo "vb_drv_v = $&vdrv"
echo "supply_ma = $&isup"

ac dec 10 1 10g
let zout = mag(v(vb_out))
meas ac zout_dc_ohm  find zout at=1
meas ac zout_10g_ohm find zout at=10g
meas ac zout_max_ohm max  zout
echo "zout_dc_ohm = $&zout_dc_ohm"
echo "zout_10g_ohm = $&zout_10g_ohm"
echo "zout_max_ohm = $&zout_max_ohm"
.endc
.end
