* ============================================================================
* fuse_bank.sp -- the fuse bank holding the parameter code
* ============================================================================
* Read in at the top level of the DC decks (mission.sp and trim_ratio.sp)
* and inside model_bias of model_fixture.sp, all with the code as a parameter
* of the deck. FUSE4 is the most significant bit.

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
