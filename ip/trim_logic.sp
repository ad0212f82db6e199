* ============================================================================
* trim_logic.sp -- trim search logic with its cell interface
* ============================================================================
* The search itself is rtl/trim_ctrl.sv, run by Icarus through d_cosim. Every
* pin passes a kit sg13g2 buffer at transistor level on its way in and out,
* so that the analog blocks see real edges and the pins a real load.

.subckt trim_logic tclk trst_n tstart cmp fuse4 fuse3 fuse2 fuse1 fuse0 fuse_valid
+ code4 code3 code2 code1 code0 done trim_on vdd gnd

* ---- input buffers ----------------------------------------------------------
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

* ---- RTL through d_cosim ----------------------------------------------------
* Ports bind in the module's order, inputs first and buses MSB first.
asense [tclk_b trst_b tstart_b cmp_b fuse4_b fuse3_b fuse2_b fuse1_b fuse0_b valid_b]
+ [d_tclk d_trst d_tstart d_cmp d_fuse4 d_fuse3 d_fuse2 d_fuse1 d_fuse0 d_valid] trim_sense
alogic [d_tclk d_trst d_tstart d_cmp d_fuse4 d_fuse3 d_fuse2 d_fuse1 d_fuse0 d_valid]
+ [d_code4 d_code3 d_code2 d_code1 d_code0 d_done d_trim] trim_rtl
adrive [d_code4 d_code3 d_code2 d_code1 d_code0 d_done d_trim]
+ [code4_r code3_r code2_r code1_r code0_r done_r trim_r] trim_drive

.model trim_sense adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p
.model trim_rtl   d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/trim_ctrl.vvp"] delay=100p
.model trim_drive dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=50p t_fall=50p

* ---- output buffers ---------------------------------------------------------
xout_code4 code4 code4_r vdd gnd sg13g2_buf_2
xout_code3 code3 code3_r vdd gnd sg13g2_buf_2
xout_code2 code2 code2_r vdd gnd sg13g2_buf_2
xout_code1 code1 code1_r vdd gnd sg13g2_buf_2
xout_code0 code0 code0_r vdd gnd sg13g2_buf_2
xout_done  done  done_r  vdd gnd sg13g2_buf_2
xout_trim  trim_on trim_r vdd gnd sg13g2_buf_2

.ends trim_logic
