* ============================================================================
* logic_pins.sp -- the trim logic's pin buffers, standing in for it
* ============================================================================
* TSTART drives trim_on and FUSE drives CODE, each through the kit cells that
* the synthesised logic uses at its pins. This is the logic as mission mode
* with FUSE_VALID high sees it, and an operating point can solve it, where
* the synthesised flip-flops have no defined state.

.subckt trim_logic tclk trst_n tstart cmp fuse4 fuse3 fuse2 fuse1 fuse0 fuse_valid
+ code4 code3 code2 code1 code0 done trim_on vdd gnd
xin_tclk   tclk_b   tclk       vdd gnd sg13g2_buf_1
xin_trst   trst_b   trst_n     vdd gnd sg13g2_buf_1
xin_tstart tstart_b tstart     vdd gnd sg13g2_buf_1
xin_cmp    cmp_b    cmp        vdd gnd sg13g2_buf_1
xin_fuse4  fuse4_b  fuse4      vdd gnd sg13g2_buf_1
xin_fuse3  fuse3_b  fuse3      vdd gnd sg13g2_buf_1
xin_fuse2  fuse2_b  fuse2      vdd gnd sg13g2_buf_1
xin_fuse1  fuse1_b  fuse1      vdd gnd sg13g2_buf_1
xin_fuse0  fuse0_b  fuse0      vdd gnd sg13g2_buf_1
xin_valid  valid_b  fuse_valid vdd gnd sg13g2_buf_1
xout_code4 code4    fuse4_b    vdd gnd sg13g2_buf_2
xout_code3 code3    fuse3_b    vdd gnd sg13g2_buf_2
xout_code2 code2    fuse2_b    vdd gnd sg13g2_buf_2
xout_code1 code1    fuse1_b    vdd gnd sg13g2_buf_2
xout_code0 code0    fuse0_b    vdd gnd sg13g2_buf_2
xout_done  done     valid_b    vdd gnd sg13g2_buf_2
xout_trim  trim_on  tstart_b   vdd gnd sg13g2_buf_2
.ends trim_logic
