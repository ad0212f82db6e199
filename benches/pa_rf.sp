* ============================================================================
* pa_rf.sp -- phase two of the pa bench, stepped power at 52 GHz
* ============================================================================
* Eight steps of available power, -20 to +4 dBm, each 0.6 ns long, of which
* the last ten periods are measured. E = sqrt(8 R P) into R = 100 ohm, and
* each 50 ohm half of the source carries half of the differential EMF.

.param f_rf      = 52g
.param t_rf      = 0.5n
.param t_step    = 0.6n
.param t_ramp_rf = 40p

* Gear at 0.25 ps. At 0.5 ps gear damps the resonant networks and reads Psat
* about 0.1 dB low, and trap stopped with "timestep too small" at fast_hot,
* where the ten-cell driver saturates the output pair hardest.

xdut rfin_p rfin_n rfout vcc_pin vdd_pin 0 iref_pin itrim_pin tclk_pin trst_pin tstart_pin
+ fuse4_pin fuse3_pin fuse2_pin fuse1_pin fuse0_pin valid_pin
+ code4_pin code3_pin code2_pin code1_pin code0_pin done_pin henspan

* ---- stepped source, EMF for -20 -12 -8 -5 -2 0 2 4 dBm ----------------------
vemf emf 0 pwl(0 0 {t_rf} 0
+ {t_rf+t_ramp_rf}          0.08944  {t_rf+1*t_step}           0.08944
+ {t_rf+1*t_step+t_ramp_rf} 0.22467  {t_rf+2*t_step}           0.22467
+ {t_rf+2*t_step+t_ramp_rf} 0.35608  {t_rf+3*t_step}           0.35608
+ {t_rf+3*t_step+t_ramp_rf} 0.50297  {t_rf+4*t_step}           0.50297
+ {t_rf+4*t_step+t_ramp_rf} 0.71047  {t_rf+5*t_step}           0.71047
+ {t_rf+5*t_step+t_ramp_rf} 0.89443  {t_rf+6*t_step}           0.89443
+ {t_rf+6*t_step+t_ramp_rf} 1.12602  {t_rf+7*t_step}           1.12602
+ {t_rf+7*t_step+t_ramp_rf} 1.41757  {t_rf+8*t_step}           1.41757)
remf emf 0 1meg
brfp rfp_src 0 v = 0.5*v(emf)*sin(2*pi*{f_rf}*time)
rrfp rfp_src rfin_p 50
brfn rfn_src 0 v = -0.5*v(emf)*sin(2*pi*{f_rf}*time)
rrfn rfn_src rfin_n 50
rload rfout 0 50

* The output pair's joined emitters are read in one cell of the extracted
* array, whose net layout/merge_fingers.py names xu00_e.
.control
set wr_singlescale
set wr_vecnames
save v(rfout) v(vcc_pin) i(vvcc) v(vdd_pin) i(vvdd) v(xdut.qc_p) v(xdut.qc_n)
+ v(xdut.xout.xu00_e) l.xdut.xist.lsa#branch l.xdut.xist.lsb#branch
tran 0.25p 5.3n 0 0.25p

let vce_p = v(xdut.qc_p) - v(xdut.xout.xu00_e)
let vce_n = v(xdut.qc_n) - v(xdut.xout.xu00_e)
let ib_out = l.xdut.xist.lsb#branch - l.xdut.xist.lsa#branch
meas tran vce_peak_p max vce_p from=0.5n to=5.3n
meas tran vce_peak_n max vce_n from=0.5n to=5.3n
let vce_peak_v = vce_peak_p
if vce_peak_n gt vce_peak_p
  let vce_peak_v = vce_peak_n
end
meas tran vce_least_p min vce_p from=5.1n to=5.3n
meas tran vce_least_n min vce_n from=5.1n to=5.3n
meas tran ib_sat avg ib_out from=5.1n to=5.3n
let ib_sat_ua = 1e6*ib_sat
let vce_least_v = vce_least_p
if vce_least_n lt vce_least_p
  let vce_least_v = vce_least_n
end
print vce_peak_v vce_least_v ib_sat_ua

wrdata pa_sweep.txt v(rfout) v(vcc_pin) i(vvcc) v(vdd_pin) i(vvdd)
echo "frequency 52e9" > pa_steps.txt
echo "periods 10" >> pa_steps.txt
echo "source 100" >> pa_steps.txt
echo "load 50" >> pa_steps.txt
echo "step 1 -20 0.08944 1.1e-9" >> pa_steps.txt
echo "step 2 -12 0.22467 1.7e-9" >> pa_steps.txt
echo "step 3 -8 0.35608 2.3e-9" >> pa_steps.txt
echo "step 4 -5 0.50297 2.9e-9" >> pa_steps.txt
echo "step 5 -2 0.71047 3.5e-9" >> pa_steps.txt
echo "step 6 0 0.89443 4.1e-9" >> pa_steps.txt
echo "step 7 2 1.12602 4.7e-9" >> pa_steps.txt
echo "step 8 4 1.41757 5.3e-9" >> pa_steps.txt
.endc
