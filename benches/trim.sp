henspan trim search over mismatch, quiescent current before and after
* ============================================================================
* trim.sp -- trim search, Iq and quiescent power
* ============================================================================
* The output-stage current is the DC current of the two halves of the output
* transformer's primary, whose centre tap is the stage's only VCC feed.
* Iq at mid code is read after reset, before TSTART, with FUSE_VALID low.
* iq_step_pct is the step in Iq at DONE, where the replica turns off and the
* DAC's half-LSB cell turns back on at the same edge, so it holds that half
* LSB (about 1% of Iq at mid codes) besides the replica's own step.
.param vdd = 1.2

.include ../ip/henspan_lib.sp
.include ../ip/henspan.sp
.include harness.sp

xdut rfin_p rfin_n rfout vcc_pin vdd_pin 0 iref_pin itrim_pin tclk_pin trst_pin tstart_pin
+ fuse4_pin fuse3_pin fuse2_pin fuse1_pin fuse0_pin valid_pin
+ code4_pin code3_pin code2_pin code1_pin code0_pin done_pin henspan

rrfp rfin_p 0 50
rrfn rfin_n 0 50
rload rfout 0 50

.control
tran 1n 1200n 0 1n
let iq = i(l.xdut.xonet.lpb) - i(l.xdut.xonet.lpa)
let pdc = -v(vcc_pin)*i(vvcc) - v(vdd_pin)*i(vvdd)
meas tran iq_mid avg iq from=320n to=340n
meas tran iq_before avg iq from=980n to=995n
meas tran iq_after avg iq from=1040n to=1045n
meas tran iq_trim avg iq from=1170n to=1190n
meas tran pdc_trim avg pdc from=1170n to=1190n
meas tran code_bit4 find v(code4_pin) at=1180n
meas tran code_bit3 find v(code3_pin) at=1180n
meas tran code_bit2 find v(code2_pin) at=1180n
meas tran code_bit1 find v(code1_pin) at=1180n
meas tran code_bit0 find v(code0_pin) at=1180n
let code = (code_bit4 gt 0.55)*16 + (code_bit3 gt 0.55)*8 + (code_bit2 gt 0.55)*4 + (code_bit1 gt 0.55)*2 + (code_bit0 gt 0.55)
let iq_trimmed_ma = 1e3*iq_trim
let iq_err_pct = 100*abs(iq_trim - 18m)/18m
let iq_untrimmed_ma = 1e3*iq_mid
let untrimmed_factor = iq_mid/18m
let pq_mw = 1e3*pdc_trim
let iq_step_pct = 100*(iq_after - iq_before)/iq_before
print code iq_trimmed_ma iq_err_pct iq_untrimmed_ma untrimmed_factor pq_mw iq_step_pct
.endc
.end
