* ============================================================================
* mission.sp -- supplies, host and fuse bank in mission mode
* ============================================================================
* Phase two of the two-phase benches. The code found by the search is the
* parameter code; the fuse bank drives it on FUSE with FUSE_VALID high, so the
* replica and comparator stay off. TRST_N is low at the operating point and
* released after 100 ps, so every register starts known.

.param t_edge = 20p
.param i_ref  = 50u

* ---- supplies, 0.2 ohm and 100 pH each ---------------------------------------
vvcc vcc_src 0 {vdd}
rvcc vcc_src vcc_wire 0.2
lvcc vcc_wire vcc_pin 100p
vvdd vdd_src 0 {vdd}
rvdd vdd_src vdd_wire 0.2
lvdd vdd_wire vdd_pin 100p

* ---- host bias reference and the idle tester ------------------------------------
iiref 0 iref_pin {i_ref}
riref iref_pin 0 10meg
ritrim itrim_pin 0 100k
vtclk tclk_src 0 0
rtclk tclk_src tclk_pin 50
vtrst trst_src 0 pwl(0 0 100p 0 {100p+t_edge} {vdd})
rtrst trst_src trst_pin 50
vtstart tstart_src 0 0
rtstart tstart_src tstart_pin 50

* ---- fuse bank ------------------------------------------------------------------
vfuse4 fuse4_src 0 {vdd*(floor(code/16)-2*floor(code/32))}
vfuse3 fuse3_src 0 {vdd*(floor(code/8)-2*floor(code/16))}
vfuse2 fuse2_src 0 {vdd*(floor(code/4)-2*floor(code/8))}
vfuse1 fuse1_src 0 {vdd*(floor(code/2)-2*floor(code/4))}
vfuse0 fuse0_src 0 {vdd*(code-2*floor(code/2))}
rfuse4 fuse4_src fuse4_pin 50
rfuse3 fuse3_src fuse3_pin 50
rfuse2 fuse2_src fuse2_pin 50
rfuse1 fuse1_src fuse1_pin 50
rfuse0 fuse0_src fuse0_pin 50
vvalid valid_src 0 {vdd}
rvalid valid_src valid_pin 50

* ---- tester pin loads -----------------------------------------------------------
ccode4 code4_pin 0 1p
ccode3 code3_pin 0 1p
ccode2 code2_pin 0 1p
ccode1 code1_pin 0 1p
ccode0 code0_pin 0 1p
cdone  done_pin  0 1p
