* ============================================================================
* pa_bias.sp    IREF mirror and HBT bias references
* ============================================================================

.subckt pa_bias iref vbp vb_out vb_drv vdd gnd

* ---------------------------------------------------------------------------
* IREF input mirror
* ---------------------------------------------------------------------------
* Both branches are self-cascoded. A plain NMOS mirror at these densities is
* 10% off between the diode (0.45 V) and the copy (vbp, 0.6 to 0.8 V).
XMN1   nref1   iref    gnd     gnd   sg13_lv_nmos  w=36u   l=2u    ng=18  as=7.44p   ad=6.84p   ps=47.44u  pd=42.84u   ; 18 fingers at 2.8 uA, long for matching
XMN1C  iref    iref    nref1   gnd   sg13_lv_nmos  w=288u  l=0.5u  ng=18  as=59.52p  ad=54.72p  ps=327.4u  pd=294.8u   ; 8x wider, holds XMN1 at 0.17 V Vds
XMN2   nref2   iref    gnd     gnd   sg13_lv_nmos  w=44u   l=2u    ng=22  as=8.96p   ad=8.36p   ps=56.96u  pd=52.36u   ; 22 of 18, one DAC LSB (61.1 uA)
XMN2C  vbp     iref    nref2   gnd   sg13_lv_nmos  w=352u  l=0.5u  ng=22  as=71.68p  ad=66.88p  ps=393u    pd=360.4u   ; cascode of XMN2, same density as XMN1C

* ---------------------------------------------------------------------------
* PMOS reference for the DAC
* ---------------------------------------------------------------------------
XMPD   vbp     vbp     vdd     vdd   sg13_lv_pmos  w=128u  l=0.5u  ng=32  as=25.52p  ad=24.32p  ps=148.8u  pd=140.2u   ; two DAC cells (64u/0.5u each), 30.6 uA a cell

* ---------------------------------------------------------------------------
* Driver reference, vb_drv
* ---------------------------------------------------------------------------
XMPV   vb_drv  vbp     vdd     vdd   sg13_lv_pmos  w=1280u l=0.5u  ng=320 as=244.4p  ad=243.2p  ps=1410u   pd=1402u    ; 20 DAC cells, 0.605 mA at tt for one driver unit
XQD    vb_drv  vb_drv  edrv    gnd   npn13G2       Nx=1                                                                  ; copy of one driver unit
XRD    edrv    gnd     gnd           rppd          w=4u    l=0.5u  b=0                                                   ; 50 ohm, the driver unit ballast

* ---------------------------------------------------------------------------
* Output reference, vb_out
* ---------------------------------------------------------------------------
* Seven output units at 3 mA, so each runs at the 0.43 mA of one of the 42
* output units at 18 mA. Each is a separate instance with its own ballast, so
* that their area mismatch averages. The DAC current enters at vb_out.
XQR1   vb_out  vb_out  eref1   gnd   npn13G2       Nx=1
XQR2   vb_out  vb_out  eref2   gnd   npn13G2       Nx=1
XQR3   vb_out  vb_out  eref3   gnd   npn13G2       Nx=1
XQR4   vb_out  vb_out  eref4   gnd   npn13G2       Nx=1
XQR5   vb_out  vb_out  eref5   gnd   npn13G2       Nx=1
XQR6   vb_out  vb_out  eref6   gnd   npn13G2       Nx=1
XQR7   vb_out  vb_out  eref7   gnd   npn13G2       Nx=1
XRR1   eref1   gnd     gnd           rppd          w=2u    l=0.5u  b=0                                                   ; 99.6 ohm, an output unit's share of its pair's 50 ohm
XRR2   eref2   gnd     gnd           rppd          w=2u    l=0.5u  b=0
XRR3   eref3   gnd     gnd           rppd          w=2u    l=0.5u  b=0
XRR4   eref4   gnd     gnd           rppd          w=2u    l=0.5u  b=0
XRR5   eref5   gnd     gnd           rppd          w=2u    l=0.5u  b=0
XRR6   eref6   gnd     gnd           rppd          w=2u    l=0.5u  b=0
XRR7   eref7   gnd     gnd           rppd          w=2u    l=0.5u  b=0

.ends pa_bias
