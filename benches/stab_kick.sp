* ============================================================================
* stab_kick.sp -- phase two of the stab bench, kicked transients
* ============================================================================
* The balun passes almost no common mode, so K and Delta at the ports cannot
* see a common-mode loop of the output pair, nor a loop through the supply or
* the bias. Each figure is the peak-to-peak of one mode late after a kick as a
* share of that early after it. A kick on one base of a pair excites its
* common and differential modes at once, and the sum and difference of the
* two sides separate them.
*
* Fast run, 1 ps steps: 8 fC in 4 ps on the P base of the output pair and of
* the driver pair at 0.3 ns. Windows of 0.4 ns from 0.05 ns and from 1.0 ns
* after the kick, for loops above 2.5 GHz.
*
* Slow run, 10 ps steps: triangles of 100 ps rise and fall, whose spectrum
* lies mostly below 10 GHz, on the same bases (8 fC each) at 0.3 ns, on VCC
* (40 fC) at 3.5 ns and on VB_OUT (8 fC) at 6.7 ns. VCC holds the centre taps
* of the interstage and of the output network. Windows of 1 ns from 0.2 ns and
* from 2.2 ns after the kick, for loops down to 1 GHz.

.param fast = 1
.param slow = 0

xdut rfin_p rfin_n rfout vcc_pin vdd_pin 0 iref_pin itrim_pin tclk_pin trst_pin tstart_pin
+ fuse4_pin fuse3_pin fuse2_pin fuse1_pin fuse0_pin valid_pin
+ code4_pin code3_pin code2_pin code1_pin code0_pin done_pin henspan

rrfp rfin_p 0 50
rrfn rfin_n 0 50
rload rfout 0 50

* ---- fast kicks, 2 mA for 4 ps ----------------------------------------------------
ikfo 0 xdut.ob_p        pulse(0 {fast*2m} 0.3n 2p 2p 4p 1)
ikfd 0 xdut.xdrv.base_p pulse(0 {fast*2m} 0.3n 2p 2p 4p 1)

* ---- slow kicks, 100 ps rise and fall -------------------------------------------
ikso 0 xdut.ob_p        pulse(0 {slow*0.08m} 0.3n 100p 100p 1f 1)
iksd 0 xdut.xdrv.base_p pulse(0 {slow*0.08m} 0.3n 100p 100p 1f 1)
iksv 0 vcc_pin          pulse(0 {slow*0.4m}  3.5n 100p 100p 1f 1)
iksb 0 xdut.vb_out      pulse(0 {slow*0.08m} 6.7n 100p 100p 1f 1)

.control
save v(xdut.oc_p) v(xdut.oc_n) v(xdut.ob_p) v(xdut.ob_n) v(xdut.dc_p) v(xdut.dc_n)
+ v(vcc_pin) v(xdut.vb_out)

* ---- fast run ---------------------------------------------------------------------
tran 1p 1.7n 0 1p
let cm_out = v(xdut.oc_p) + v(xdut.oc_n) + v(xdut.ob_p) + v(xdut.ob_n)
let dm_out = v(xdut.oc_p) - v(xdut.oc_n) + v(xdut.ob_p) - v(xdut.ob_n)
let cm_drv = v(xdut.dc_p) + v(xdut.dc_n)
let dm_drv = v(xdut.dc_p) - v(xdut.dc_n)
meas tran cm_out_early pp cm_out from=0.35n to=0.75n
meas tran cm_out_late  pp cm_out from=1.3n  to=1.7n
meas tran cm_drv_early pp cm_drv from=0.35n to=0.75n
meas tran cm_drv_late  pp cm_drv from=1.3n  to=1.7n
meas tran dm_out_early pp dm_out from=0.35n to=0.75n
meas tran dm_out_late  pp dm_out from=1.3n  to=1.7n
meas tran dm_drv_early pp dm_drv from=0.35n to=0.75n
meas tran dm_drv_late  pp dm_drv from=1.3n  to=1.7n
let cm_out_decay = cm_out_late/cm_out_early
let cm_drv_decay = cm_drv_late/cm_drv_early
let dm_out_decay = dm_out_late/dm_out_early
let dm_drv_decay = dm_drv_late/dm_drv_early
print cm_out_decay cm_drv_decay dm_out_decay dm_drv_decay
let fast_max = cm_out_decay
if cm_drv_decay gt fast_max
  let fast_max = cm_drv_decay
end
if dm_out_decay gt fast_max
  let fast_max = dm_out_decay
end
if dm_drv_decay gt fast_max
  let fast_max = dm_drv_decay
end
set fast_max = "$&fast_max"

* ---- slow run ---------------------------------------------------------------------
alterparam fast = 0
alterparam slow = 1
reset
tran 10p 9.9n 0 10p
let cm_out = v(xdut.oc_p) + v(xdut.oc_n) + v(xdut.ob_p) + v(xdut.ob_n)
let dm_out = v(xdut.oc_p) - v(xdut.oc_n) + v(xdut.ob_p) - v(xdut.ob_n)
let cm_drv = v(xdut.dc_p) + v(xdut.dc_n)
let dm_drv = v(xdut.dc_p) - v(xdut.dc_n)
let vcc = v(vcc_pin)
let vb_out = v(xdut.vb_out)

* bases at 0.3 ns
meas tran a1 pp cm_out from=0.5n  to=1.5n
meas tran b1 pp cm_out from=2.5n  to=3.5n
meas tran a2 pp cm_drv from=0.5n  to=1.5n
meas tran b2 pp cm_drv from=2.5n  to=3.5n
meas tran a3 pp dm_out from=0.5n  to=1.5n
meas tran b3 pp dm_out from=2.5n  to=3.5n
meas tran a4 pp dm_drv from=0.5n  to=1.5n
meas tran b4 pp dm_drv from=2.5n  to=3.5n

* VCC at 3.5 ns and VB_OUT at 6.7 ns, each at its node and at the output pair
meas tran a5 pp vcc    from=3.7n  to=4.7n
meas tran b5 pp vcc    from=5.7n  to=6.7n
meas tran a6 pp cm_out from=3.7n  to=4.7n
meas tran b6 pp cm_out from=5.7n  to=6.7n
meas tran a7 pp vb_out from=6.9n  to=7.9n
meas tran b7 pp vb_out from=8.9n  to=9.9n
meas tran a8 pp cm_out from=6.9n  to=7.9n
meas tran b8 pp cm_out from=8.9n  to=9.9n

let cm_out_slow_decay = b1/a1
let cm_drv_slow_decay = b2/a2
let dm_out_slow_decay = b3/a3
let dm_drv_slow_decay = b4/a4
let vcc_decay         = b5/a5
let vcc_out_decay     = b6/a6
let vb_out_decay      = b7/a7
let vb_out_out_decay  = b8/a8
print cm_out_slow_decay cm_drv_slow_decay dm_out_slow_decay dm_drv_slow_decay
print vcc_decay vcc_out_decay vb_out_decay vb_out_out_decay

* ---- worst of both runs -----------------------------------------------------------
let ring_decay_max = $fast_max
if cm_out_slow_decay gt ring_decay_max
  let ring_decay_max = cm_out_slow_decay
end
if cm_drv_slow_decay gt ring_decay_max
  let ring_decay_max = cm_drv_slow_decay
end
if dm_out_slow_decay gt ring_decay_max
  let ring_decay_max = dm_out_slow_decay
end
if dm_drv_slow_decay gt ring_decay_max
  let ring_decay_max = dm_drv_slow_decay
end
if vcc_decay gt ring_decay_max
  let ring_decay_max = vcc_decay
end
if vcc_out_decay gt ring_decay_max
  let ring_decay_max = vcc_out_decay
end
if vb_out_decay gt ring_decay_max
  let ring_decay_max = vb_out_decay
end
if vb_out_out_decay gt ring_decay_max
  let ring_decay_max = vb_out_out_decay
end
print ring_decay_max
.endc
