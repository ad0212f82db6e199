* ============================================================================
* stab_kick.sp -- phase two of the stab bench, kicked transients
* ============================================================================
* The balun passes almost no common mode, so K and Delta at the ports cannot
* see a common-mode loop of the output pair. Charge kicks of 8 fC on each
* base, first of one sign on both sides (common mode) and then of opposite
* signs (differential mode), at the output and the driver bases together,
* must ring down. The peak-to-peak of each mode 1.0 to 1.4 ns after its kick
* is compared with that of the first 0.4 ns.

xdut rfin_p rfin_n rfout vcc_pin vdd_pin 0 iref_pin itrim_pin tclk_pin trst_pin tstart_pin
+ fuse4_pin fuse3_pin fuse2_pin fuse1_pin fuse0_pin valid_pin
+ code4_pin code3_pin code2_pin code1_pin code0_pin done_pin henspan

rrfp rfin_p 0 50
rrfn rfin_n 0 50
rload rfout 0 50

* ---- kicks, 2 mA for 4 ps -------------------------------------------------------
ikcop 0 xdut.ob_p        pulse(0  2m 1n 2p 2p 4p 1)
ikcon 0 xdut.ob_n        pulse(0  2m 1n 2p 2p 4p 1)
ikcdp 0 xdut.xdrv.base_p pulse(0  2m 1n 2p 2p 4p 1)
ikcdn 0 xdut.xdrv.base_n pulse(0  2m 1n 2p 2p 4p 1)
ikdop 0 xdut.ob_p        pulse(0  2m 4n 2p 2p 4p 1)
ikdon 0 xdut.ob_n        pulse(0 -2m 4n 2p 2p 4p 1)
ikddp 0 xdut.xdrv.base_p pulse(0  2m 4n 2p 2p 4p 1)
ikddn 0 xdut.xdrv.base_n pulse(0 -2m 4n 2p 2p 4p 1)

.control
save v(xdut.oc_p) v(xdut.oc_n) v(xdut.ob_p) v(xdut.ob_n) v(xdut.dc_p) v(xdut.dc_n)
tran 1p 6.5n 0 1p
let cm_out = v(xdut.oc_p) + v(xdut.oc_n) + v(xdut.ob_p) + v(xdut.ob_n)
let dm_out = v(xdut.oc_p) - v(xdut.oc_n) + v(xdut.ob_p) - v(xdut.ob_n)
let cm_drv = v(xdut.dc_p) + v(xdut.dc_n)
let dm_drv = v(xdut.dc_p) - v(xdut.dc_n)
meas tran cm_out_early pp cm_out from=1.05n to=1.45n
meas tran cm_out_late  pp cm_out from=2.0n  to=2.4n
meas tran cm_drv_early pp cm_drv from=1.05n to=1.45n
meas tran cm_drv_late  pp cm_drv from=2.0n  to=2.4n
meas tran dm_out_early pp dm_out from=4.05n to=4.45n
meas tran dm_out_late  pp dm_out from=5.0n  to=5.4n
meas tran dm_drv_early pp dm_drv from=4.05n to=4.45n
meas tran dm_drv_late  pp dm_drv from=5.0n  to=5.4n
let cm_out_decay = cm_out_late/cm_out_early
let cm_drv_decay = cm_drv_late/cm_drv_early
let dm_out_decay = dm_out_late/dm_out_early
let dm_drv_decay = dm_drv_late/dm_drv_early
let ring_decay_max = cm_out_decay
if cm_drv_decay gt ring_decay_max
  let ring_decay_max = cm_drv_decay
end
if dm_out_decay gt ring_decay_max
  let ring_decay_max = dm_out_decay
end
if dm_drv_decay gt ring_decay_max
  let ring_decay_max = dm_drv_decay
end
print cm_out_decay cm_drv_decay dm_out_decay dm_drv_decay ring_decay_max
.endc
