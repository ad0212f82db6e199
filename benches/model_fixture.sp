* ============================================================================
* model_fixture.sp -- supplies and bias of the model's block runs
* ============================================================================
* Each block run holds its own pa_bias and pa_dac at the fused code, with the
* replica and comparator left out, so a block sees the bias of mission mode.

.param i_ref = 50u

* ---- fixture: supplies, 0.2 ohm and 100 pH each -------------------------------
.subckt model_supply vcc vdd
vvcc vcc_src 0 {vdd}
rvcc vcc_src vcc_wire 0.2
lvcc vcc_wire vcc 100p
vvdd vdd_src 0 {vdd}
rvdd vdd_src vdd_wire 0.2
lvdd vdd_wire vdd 100p
.ends model_supply

* ---- fixture: bias and DAC at the fused code, replica off -----------------------
* The fuse bank is the DC decks' own, read in here as a part of the
* subcircuit, so every fixture holds a bank of its own.
.subckt model_bias vb_out vb_drv vdd
iiref 0 iref {i_ref}
riref iref 0 10meg
.include fuse_bank.sp
xbias iref dac_bias vb_out vb_drv vdd 0 pa_bias
xdac  fuse4_pin fuse3_pin fuse2_pin fuse1_pin fuse0_pin 0 dac_bias vb_out vdd 0 pa_dac
.ends model_bias
