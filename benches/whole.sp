henspan whole circuit: supply ramp, trim search, then a 52 GHz tone at -20 dBm
* ============================================================================
* whole.sp -- whole-circuit bench, search then small-signal tone
* ============================================================================
.param vdd = 1.2
.param f_rf = 52g
.param p_avail_dbm = -20
* differential EMF for the available power into 100 ohm, E^2/(8 R)
.param e_diff = {sqrt(8*100*1e-3*pwr(10, p_avail_dbm/10))}

.include ../ip/henspan_lib.sp
.include ../ip/henspan.sp
.include harness.sp

xdut rfin_p rfin_n rfout vcc_pin vdd_pin 0 iref_pin itrim_pin tclk_pin trst_pin tstart_pin
+ fuse4_pin fuse3_pin fuse2_pin fuse1_pin fuse0_pin valid_pin
+ code4_pin code3_pin code2_pin code1_pin code0_pin done_pin henspan

* ---- RF source, two 50 ohm halves in antiphase, and the 50 ohm load ----------
vrfp rfp_src 0 sin(0 {e_diff/2} {f_rf} {t_rf} 0 0)
rrfp rfp_src rfin_p 50
vrfn rfn_src 0 sin(0 {e_diff/2} {f_rf} {t_rf} 0 180)
rrfn rfn_src rfin_n 50
rload rfout 0 50

* ---- time-step limit during the RF part ----------------------------------------
* Its edges are breakpoints, so the step stays below 0.6 ps once the tone is on
* while the search before it runs at up to 1 ns.
vtick tick 0 pulse(0 1 {t_rf} 0.6p 0.6p 0.6p 2.4p)
rtick tick 0 1k

.control
set wr_singlescale
set wr_vecnames
save v(rfout) v(code4_pin) v(code3_pin) v(code2_pin) v(code1_pin) v(code0_pin)
tran 1n 1201.5n 1200n 1n
echo "frequency 52e9" > whole_tone.txt
echo "available_dbm -20" >> whole_tone.txt
echo "periods 10" >> whole_tone.txt
echo "load 50" >> whole_tone.txt
wrdata whole_out.txt v(rfout)
meas tran code_bit4 find v(code4_pin) at=1201n
meas tran code_bit3 find v(code3_pin) at=1201n
meas tran code_bit2 find v(code2_pin) at=1201n
meas tran code_bit1 find v(code1_pin) at=1201n
meas tran code_bit0 find v(code0_pin) at=1201n
let code = (code_bit4 gt 0.55)*16 + (code_bit3 gt 0.55)*8 + (code_bit2 gt 0.55)*4 + (code_bit1 gt 0.55)*2 + (code_bit0 gt 0.55)
print code
.endc
.end
