* ============================================================================
* sp_ac.sp -- phase two of the sp bench, S-parameters 1 to 110 GHz
* ============================================================================
* Three 50 ohm ports (1 RFIN_P, 2 RFIN_N, 3 RFOUT), each driven in turn. VPK
* has + at the port node pK, so the current into the macro is -i(vpK).

vp1 p1 s1 dc 0 ac 0
rs1 s1 0 50
vp2 p2 s2 dc 0 ac 0
rs2 s2 0 50
vp3 p3 s3 dc 0 ac 0
rs3 s3 0 50

xdut p1 p2 p3 vcc_pin vdd_pin 0 iref_pin itrim_pin tclk_pin trst_pin tstart_pin
+ fuse4_pin fuse3_pin fuse2_pin fuse1_pin fuse0_pin valid_pin
+ code4_pin code3_pin code2_pin code1_pin code0_pin done_pin henspan

.control
set wr_singlescale
set wr_vecnames
option noinit
alter vp1 acmag = 1
ac lin 219 1g 110g
wrdata sp_port1.txt v(p1) v(p2) v(p3) i(vp1) i(vp2) i(vp3)
alter vp1 acmag = 0
alter vp2 acmag = 1
ac lin 219 1g 110g
wrdata sp_port2.txt v(p1) v(p2) v(p3) i(vp1) i(vp2) i(vp3)
alter vp2 acmag = 0
alter vp3 acmag = 1
ac lin 219 1g 110g
wrdata sp_port3.txt v(p1) v(p2) v(p3) i(vp1) i(vp2) i(vp3)
.endc
