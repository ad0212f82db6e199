* ============================================================================
* model_trim.sp -- trim error budget of one corner
* ============================================================================
* Read in by henspan.trim_budget after dc_host.sp and dc_macro.sp, with the
* logic's pin buffers (benches/logic_pins.sp) as in benches/trim_ratio.sp,
* and the code that the search found as the parameter code. Iq is read in
* mission mode around that code and at both ends, then the output and the
* replica together in trim mode at the code nearest 18 mA, with ITRIM held at
* the output collectors' voltage, then the comparator's trip at that code.
*
* The trip is found by stepping the voltage of ITRIM below the hold and
* reading the current into the pin where CMP crosses VDD/2. At DC this is
* the operating point that forcing that current gives. A sweep of a current
* forced into the pin found no first operating point, by gmin or source
* stepping, at tt.

.param iq_set = 18m
.csparam vdd    = {vdd}
.csparam iq_set = {iq_set}
.csparam found  = {code}

* ---- tester: ITRIM held at the output collectors, less vstep ---------------------
bhold itrim_hold 0 v = 0.5*(v(xdut.qc_p) + v(xdut.qc_n))
vstep itrim_hold itrim_meas 0
vmrep itrim_meas itrim_pin 0

* ---- fuse bank, the code from one swept source ------------------------------------
* Half a code of margin keeps floor() off its steps.
vcode code 0 0
bfuse4 fuse4_src 0 v = {vdd}*(floor((v(code) + 0.5)/16) - 2*floor((v(code) + 0.5)/32))
bfuse3 fuse3_src 0 v = {vdd}*(floor((v(code) + 0.5)/8) - 2*floor((v(code) + 0.5)/16))
bfuse2 fuse2_src 0 v = {vdd}*(floor((v(code) + 0.5)/4) - 2*floor((v(code) + 0.5)/8))
bfuse1 fuse1_src 0 v = {vdd}*(floor((v(code) + 0.5)/2) - 2*floor((v(code) + 0.5)/4))
bfuse0 fuse0_src 0 v = {vdd}*(floor(v(code) + 0.5) - 2*floor((v(code) + 0.5)/2))
rfuse4 fuse4_src fuse4_pin 50
rfuse3 fuse3_src fuse3_pin 50
rfuse2 fuse2_src fuse2_pin 50
rfuse1 fuse1_src fuse1_pin 50
rfuse0 fuse0_src fuse0_pin 50

.control
set num_threads=1
set numdgt=10

* ngspice 45 reads and writes freed memory in every analysis that follows a
* DC sweep in the same run (valgrind: 3800 invalid accesses in one operating
* point), and the heap it corrupts crashed one CI run. So the codes are
* operating points of their own, and the sweep of ITRIM comes last.

* ---- mission mode, the codes around the search's and both ends ---------------------
* Every code is a jump of the fuse inputs, which takes gmin stepping at most
* points, so only the five codes around the search's are run, and codes 0
* and 31. The ballast drop of one output cell, xu00, whose net the
* extracted array keeps, gives the ballast's share of the array's
* incremental resistance. The figures of each code are kept in the constants
* plot, which outlives the operating points (a vector assigned there from
* another plot must exist first), and dac_points counts the codes that ran.
let dac_low = found - 2
if dac_low < 0
  let dac_low = 0
end
let dac_high = dac_low + 4
if dac_high > 31
  let dac_high = 31
  let dac_low = 27
end
set codes = ( )
let k = dac_low
while k <= dac_high
  set codes = ( $codes $&k )
  let iq_code$&k = 0
  let vb_code$&k = 0
  let ve_code$&k = 0
  let k = k + 1
end
let dac_points = 0
let mission_trim_on = -1
let nearest_code = -1
let nearest_gap = 1
foreach code_now $codes
  alter vcode dc = $code_now
  op
  let iq = i(l.xdut.xonet.lpb) - i(l.xdut.xonet.lpa)
  let const.iq_code$code_now = iq
  let const.vb_code$code_now = v(xdut.vb_out)
  let const.ve_code$code_now = v(xdut.xout.xu00_e) - v(xdut.vee_out)
  if v(xdut.trim_on) > const.mission_trim_on
    let const.mission_trim_on = v(xdut.trim_on)
  end
  if abs(iq - iq_set) < const.nearest_gap
    let const.nearest_gap = abs(iq - iq_set)
    let const.nearest_code = $code_now
  end
  let const.dac_points = const.dac_points + 1
end
alter vcode dc = 0
op
set end0_plot = $curplot
let iq_end0 = i(l.xdut.xonet.lpb) - i(l.xdut.xonet.lpa)
let trim_on_end0 = v(xdut.trim_on)
alter vcode dc = 31
op
set end31_plot = $curplot
let iq_end31 = i(l.xdut.xonet.lpb) - i(l.xdut.xonet.lpa)
let trim_on_end31 = v(xdut.trim_on)

* ---- trim mode at the nearest code, ITRIM held -----------------------------------
* The emitter straps of henspan.sp carry the output's and the replica's
* emitter currents apart, and keep their names when pa_out is extracted.
alter vcode dc = $&const.nearest_code
alter vtstart dc = $&vdd
op
set held_plot = $curplot
let held_trim_on = v(xdut.trim_on)
let held_iq = i(l.xdut.xonet.lpb) - i(l.xdut.xonet.lpa)
let held_ie_out = @r.xdut.xret.rvo[i]
let held_ie_rep = @r.xdut.xret.rvr[i]
let held_itrim = i(vmrep)
let held_gap_mv = 1e3*(v(itrim_pin) - 0.5*(v(xdut.qc_p) + v(xdut.qc_n)))

* ---- comparator trip, ITRIM stepped down from the hold -------------------------
* CMP rises as the pin falls. The trip is the current where it crosses
* VDD/2, between the two points that straddle it, and the replica's own
* current at the trip, for the trip error as benches/design/cmp_trip.sp
* defines it, is read between the same two points.
save all @r.xdut.xret.rvr[i]
dc vstep -40m 120m 1m
set trip_plot = $curplot
let cmp_level = v(xdut.cmp)
let pin_current = i(vmrep)
let pin_step = v(itrim_hold) - v(itrim_meas)
let rep_current = @r.xdut.xret.rvr[i]
let cmp_start = cmp_level[0]
let half = vdd/2
let trip_crossings = 0
let k = 1
while k < length(cmp_level)
  if (cmp_level[k-1] lt half) and (cmp_level[k] ge half)
    let share = (half - cmp_level[k-1])/(cmp_level[k] - cmp_level[k-1])
    let itrim_trip = pin_current[k-1] + share*(pin_current[k] - pin_current[k-1])
    let vstep_trip = pin_step[k-1] + share*(pin_step[k] - pin_step[k-1])
    let trip_ie_rep = rep_current[k-1] + share*(rep_current[k] - rep_current[k-1])
    let trip_crossings = trip_crossings + 1
  end
  if (cmp_level[k-1] ge half) and (cmp_level[k] lt half)
    let trip_crossings = trip_crossings + 1
  end
  let k = k + 1
end

* ---- figures ------------------------------------------------------------------------
* Printed after the last analysis, because ngspice's notes on stderr can
* land inside a line printed before one.
setplot const
print dac_points dac_low dac_high mission_trim_on nearest_code
let k = dac_low
while k <= dac_high
  print iq_code$&k vb_code$&k ve_code$&k
  let k = k + 1
end
setplot $end0_plot
print iq_end0 trim_on_end0
setplot $end31_plot
print iq_end31 trim_on_end31
setplot $held_plot
print held_trim_on held_iq held_ie_out held_ie_rep held_itrim held_gap_mv
setplot $trip_plot
print cmp_start trip_crossings
if trip_crossings eq 1
  print itrim_trip vstep_trip trip_ie_rep
end
.endc
