* ============================================================================
* trim.sp -- trim search, Iq and quiescent power
* ============================================================================
* First run of the trim bench, read in by henspan.trim after the macro and
* benches/harness.sp, with the RTL in d_cosim. The output-stage current is the
* DC current of the two halves of the output transformer's primary, whose
* centre tap is the stage's only VCC feed.
* Iq at mid code is read after reset, before TSTART, with FUSE_VALID low.
* iq_step_pct is the step in Iq at DONE, where the replica turns off and the
* DAC's half-LSB cell turns back on at the same edge, so it holds that half
* LSB (about 1% of Iq at mid codes) besides the replica's own step.

* The tester starts 100 ns later than in the other benches. The DAC's gate
* line settles from power-up with a time constant near 35 ns, and Iq at mid
* code must come within 0.01% of its operating point, which the second run
* reads, before TSTART.
.param t_clock = 400n
.param t_start = 450n
.param t_trim1 = 1150n
.param t_latch = 1160n
.param t_valid = 1200n
.param t_rf    = 1300n

xdut rfin_p rfin_n rfout vcc_pin vdd_pin 0 iref_pin itrim_pin tclk_pin trst_pin tstart_pin
+ fuse4_pin fuse3_pin fuse2_pin fuse1_pin fuse0_pin valid_pin
+ code4_pin code3_pin code2_pin code1_pin code0_pin done_pin henspan

rrfp rfin_p 0 50
rrfn rfin_n 0 50
rload rfout 0 50

* ---- simulator settings ------------------------------------------------------
* XSPICE cuts trtol to 1 in any deck with A devices, and xtrtol puts back
* ngspice's default of 7, which needs two thirds of the time points. KLU
* factors the matrix in half the time of Sparse. The step stays at 1 ns at
* most: with 10 ns steps and trtol at 7 one mismatch sample at slow_hot
* stopped with "timestep too small". linearize puts the saved vectors on a
* 1 ns grid for the measures.
.options klu

.control
save i(l.xdut.xonet.lpa) i(l.xdut.xonet.lpb) v(vcc_pin) v(vdd_pin) i(vvcc) i(vvdd)
save v(code4_pin) v(code3_pin) v(code2_pin) v(code1_pin) v(code0_pin)
set xtrtol=7
tran 1n 1300n 0 1n
linearize
let iq = i(l.xdut.xonet.lpb) - i(l.xdut.xonet.lpa)
let pdc = -v(vcc_pin)*i(vvcc) - v(vdd_pin)*i(vvdd)
meas tran iq_mid avg iq from=420n to=440n
meas tran iq_before avg iq from=1080n to=1095n
meas tran iq_after avg iq from=1140n to=1145n
meas tran iq_trim avg iq from=1270n to=1290n
meas tran pdc_trim avg pdc from=1270n to=1290n
meas tran code_bit4 find v(code4_pin) at=1280n
meas tran code_bit3 find v(code3_pin) at=1280n
meas tran code_bit2 find v(code2_pin) at=1280n
meas tran code_bit1 find v(code1_pin) at=1280n
meas tran code_bit0 find v(code0_pin) at=1280n
let code = (code_bit4 gt 0.55)*16 + (code_bit3 gt 0.55)*8 + (code_bit2 gt 0.55)*4 + (code_bit1 gt 0.55)*2 + (code_bit0 gt 0.55)
let iq_trimmed_ma = 1e3*iq_trim
let iq_err_pct = 100*abs(iq_trim - 18m)/18m
let iq_untrimmed_ma = 1e3*iq_mid
let untrimmed_factor = iq_mid/18m
let pq_mw = 1e3*pdc_trim
let iq_step_pct = 100*(iq_after - iq_before)/iq_before
print code iq_trimmed_ma iq_err_pct iq_untrimmed_ma untrimmed_factor pq_mw iq_step_pct
.endc
