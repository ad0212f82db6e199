* ============================================================================
* search.sp -- phase one of the two-phase benches, the trim search
* ============================================================================
* Read in by henspan.mission after the macro and benches/harness.sp. The RTL
* runs in d_cosim; CODE is read at the end of the search.

xdut rfin_p rfin_n rfout vcc_pin vdd_pin 0 iref_pin itrim_pin tclk_pin trst_pin tstart_pin
+ fuse4_pin fuse3_pin fuse2_pin fuse1_pin fuse0_pin valid_pin
+ code4_pin code3_pin code2_pin code1_pin code0_pin done_pin henspan

rrfp rfin_p 0 50
rrfn rfin_n 0 50
rload rfout 0 50

* ---- simulator settings ------------------------------------------------------
* trtol back to ngspice's default of 7, and KLU. The step stays at 1 ns at
* most: with 10 ns steps and trtol at 7 the comparator's input pair stopped
* the search at the slow-HBT, fast-passive crossing (timestep too small).
.options klu

.control
save v(code4_pin) v(code3_pin) v(code2_pin) v(code1_pin) v(code0_pin) v(done_pin)
set xtrtol=7
tran 1n 1150n 0 1n
meas tran code_bit4 find v(code4_pin) at=1150n
meas tran code_bit3 find v(code3_pin) at=1150n
meas tran code_bit2 find v(code2_pin) at=1150n
meas tran code_bit1 find v(code1_pin) at=1150n
meas tran code_bit0 find v(code0_pin) at=1150n
meas tran done_level find v(done_pin) at=1150n
.endc
