out_alone: pa_out alone, collector capacitance at 52 GHz
* ============================================================================
* out_alone.sp    pa_out collectors seen by the output network
* ============================================================================

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../ip/pa_out.sp

.param vdd   = 1.2
.param vbias = 0.86

* ---------------------------------------------------------------------------
* Supplies, bias and the replica held off
* ---------------------------------------------------------------------------
* VB_OUT is pa_bias's node with its 20 pF bypass, about 1 ohm. Each base
* takes it through the interstage secondary's half winding and is AC-grounded
* there, as the driver's low source impedance does in the band.
Vsup   vdd_src  0        {vdd}
Rsup   vdd_src  vdd      0.2
Vvb    vb_src   0        {vbias}
Rvb    vb_src   vb_out   1
Rbp    vb_out   base_p   1.5
Rbn    vb_out   base_n   1.5
Cbp    base_p   0        100p
Cbn    base_n   0        100p
Vrep   rep      0        {vdd}
Vron   rep_on   0        0

* ---------------------------------------------------------------------------
* Emitter straps, the estimates of ip/henspan.sp for the drawn geometry
* ---------------------------------------------------------------------------
Rvo    vee      vee_pin  59.5m
Rvr    vee_rep  vee_pin  167m
Rvp    vee_pin  0        5m

* ---------------------------------------------------------------------------
* Collectors at VCC, one driven at a time
* ---------------------------------------------------------------------------
Vcp    col_p    0        dc {vdd} ac 1
Vcn    col_n    0        dc {vdd} ac 0

XDUT   base_p base_n col_p col_n vb_out rep rep_on vdd 0 vee vee_rep  pa_out

.options method=gear reltol=1e-4
.save i(Vcp) i(Vcn) v(vee) v(vee_rep) v(vee_pin)

.control
op
let iq_ma  = 1e3 * (v(vee) - v(vee_pin)) / 59.5m
let rep_ma = 1e3 * (v(vee_rep) - v(vee_pin)) / 167m
echo "iq_ma = $&iq_ma"
echo "rep_off_ma = $&rep_ma"

* C = imag(Y)/omega, Y the current into the driven collector
ac lin 3 50g 54g
let cp = -imag(i(Vcp)) / (2 * pi * frequency) * 1e15
meas ac col_p_cap_ff find cp at=52g
echo "col_p_cap_ff = $&col_p_cap_ff"
set col_p = "$&col_p_cap_ff"

alter Vcp ac = 0
alter Vcn ac = 1
ac lin 3 50g 54g
let cn = -imag(i(Vcn)) / (2 * pi * frequency) * 1e15
meas ac col_n_cap_ff find cn at=52g
echo "col_n_cap_ff = $&col_n_cap_ff"

let worst = col_n_cap_ff
if $col_p > col_n_cap_ff
  let worst = $col_p
end
echo "col_cap_ff = $&worst"
.endc
.end
