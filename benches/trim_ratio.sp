* ============================================================================
* trim_ratio.sp -- open-loop replica ratio of one trim sample
* ============================================================================
* Second run of the trim bench, read in by henspan.trim after dc_host.sp,
* fuse_bank.sp and dc_macro.sp. It is two DC operating points of the same
* sample: mid code with the replica off, where Iq must equal the first run's,
* then mid code in trim mode with ITRIM held at the mean voltage of the
* output collectors, where the replica and the output are read together.
*
* The search's flip-flops have no defined state at an operating point, so
* the logic is its pin buffers alone (benches/logic_pins.sp). A transient
* with the gate-level logic needs 100 ns for the replica to reach its
* temperature, and costs about ten times this run.

.param code  = 16
.csparam vdd = {vdd}

* ---- tester: ITRIM held at the output collectors --------------------------------
bhold itrim_hold 0 v = 0.5*(v(xdut.qc_p) + v(xdut.qc_n))
vmrep itrim_hold itrim_pin 0

.control
* mid code, replica off
op
let iq_mid_op = i(l.xdut.xonet.lpb) - i(l.xdut.xonet.lpa)
let trim_off_level = v(xdut.trim_on)
print iq_mid_op trim_off_level

* mid code in trim mode, replica on at the output's collector voltage
alter vtstart dc = $&vdd
op
* The two emitter straps of henspan.sp carry the output's and the replica's
* emitter currents apart. Their names hold when pa_out is extracted, where
* the device names of its cells do not.
let ie_out = @r.xdut.xret.rvo[i]
let ie_rep = @r.xdut.xret.rvr[i]
let itrim_pin_ma = 1e3*i(vmrep)
let trim_on_level = v(xdut.trim_on)
let vce_gap_mv = 1e3*(v(itrim_pin) - 0.5*(v(xdut.qc_p) + v(xdut.qc_n)))
print ie_out ie_rep itrim_pin_ma trim_on_level vce_gap_mv
.endc
