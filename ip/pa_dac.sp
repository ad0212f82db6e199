* ============================================================================
* pa_dac.sp    5-bit current-steering trim DAC
* ============================================================================

.subckt pa_dac code4 code3 code2 code1 code0 trim_on vbp vb_out vdd gnd

* ---------------------------------------------------------------------------
* Switch drivers
* ---------------------------------------------------------------------------
XMI0N  code0_b  code0    gnd      gnd   sg13_lv_nmos  w=2u     l=0.13u  ng=1    as=0.68p   ad=0.68p   ps=4.68u  pd=4.68u
XMI0P  code0_b  code0    vdd      vdd   sg13_lv_pmos  w=4u     l=0.13u  ng=1    as=1.36p   ad=1.36p   ps=8.68u  pd=8.68u
XMI1N  code1_b  code1    gnd      gnd   sg13_lv_nmos  w=2u     l=0.13u  ng=1    as=0.68p   ad=0.68p   ps=4.68u  pd=4.68u
XMI1P  code1_b  code1    vdd      vdd   sg13_lv_pmos  w=4u     l=0.13u  ng=1    as=1.36p   ad=1.36p   ps=8.68u  pd=8.68u
XMI2N  code2_b  code2    gnd      gnd   sg13_lv_nmos  w=2u     l=0.13u  ng=1    as=0.68p   ad=0.68p   ps=4.68u  pd=4.68u
XMI2P  code2_b  code2    vdd      vdd   sg13_lv_pmos  w=4u     l=0.13u  ng=1    as=1.36p   ad=1.36p   ps=8.68u  pd=8.68u
XMI3N  code3_b  code3    gnd      gnd   sg13_lv_nmos  w=2u     l=0.13u  ng=1    as=0.68p   ad=0.68p   ps=4.68u  pd=4.68u
XMI3P  code3_b  code3    vdd      vdd   sg13_lv_pmos  w=4u     l=0.13u  ng=1    as=1.36p   ad=1.36p   ps=8.68u  pd=8.68u
XMI4N  code4_b  code4    gnd      gnd   sg13_lv_nmos  w=2u     l=0.13u  ng=1    as=0.68p   ad=0.68p   ps=4.68u  pd=4.68u
XMI4P  code4_b  code4    vdd      vdd   sg13_lv_pmos  w=4u     l=0.13u  ng=1    as=1.36p   ad=1.36p   ps=8.68u  pd=8.68u
XMITN  trim_b   trim_on  gnd      gnd   sg13_lv_nmos  w=2u     l=0.13u  ng=1    as=0.68p   ad=0.68p   ps=4.68u  pd=4.68u
XMITP  trim_b   trim_on  vdd      vdd   sg13_lv_pmos  w=4u     l=0.13u  ng=1    as=1.36p   ad=1.36p   ps=8.68u  pd=8.68u

* ---------------------------------------------------------------------------
* Unit sources
* ---------------------------------------------------------------------------
* One cell is 64u/0.5u in 16 fingers at 30.6 uA, half an LSB. W/L of 128
* keeps a cell within 10% of the reference at 0.15 V Vds (slow_cold).
XMSF   src_f    vbp      vdd      vdd   sg13_lv_pmos  w=4544u  l=0.5u   ng=1136 as=864.6p  ad=863.4p  ps=4984u  pd=4976u     ; 71 cells, code 0 less half an LSB (0.7 of nominal)
XMSH   src_h    vbp      vdd      vdd   sg13_lv_pmos  w=64u    l=0.5u   ng=16   as=13.36p  ad=12.16p  ps=78.68u pd=70.08u    ; 1 cell, on only while trim_on is low
XMS0   src0     vbp      vdd      vdd   sg13_lv_pmos  w=128u   l=0.5u   ng=32   as=25.52p  ad=24.32p  ps=148.8u pd=140.2u    ; LSB, 2 cells
XMS1   src1     vbp      vdd      vdd   sg13_lv_pmos  w=256u   l=0.5u   ng=64   as=49.84p  ad=48.64p  ps=288.9u pd=280.3u    ; 4 cells
XMS2   src2     vbp      vdd      vdd   sg13_lv_pmos  w=512u   l=0.5u   ng=128  as=98.48p  ad=97.28p  ps=569.2u pd=560.6u    ; 8 cells
XMS3   src3     vbp      vdd      vdd   sg13_lv_pmos  w=1024u  l=0.5u   ng=256  as=195.8p  ad=194.6p  ps=1130u  pd=1121u     ; 16 cells
XMS4   src4     vbp      vdd      vdd   sg13_lv_pmos  w=2048u  l=0.5u   ng=512  as=390.3p  ad=389.1p  ps=2251u  pd=2243u     ; MSB, 32 cells

* ---------------------------------------------------------------------------
* Steering switches
* ---------------------------------------------------------------------------
* Each cell has its own 8u/0.13u out and dump switches, so that every
* cell sees the same 16 mV drop at tt.
XMOF   vb_out   gnd      src_f    vdd   sg13_lv_pmos  w=568u   l=0.13u  ng=142  as=109.1p  ad=107.9p  ps=630.6u pd=622u      ; always on, matches the drop of the bit switches
XMOH   vb_out   trim_on  src_h    vdd   sg13_lv_pmos  w=8u     l=0.13u  ng=2    as=2.72p   ad=1.52p   ps=17.36u pd=8.76u
XMDH   dump     trim_b   src_h    vdd   sg13_lv_pmos  w=8u     l=0.13u  ng=2    as=2.72p   ad=1.52p   ps=17.36u pd=8.76u
XMO0   vb_out   code0_b  src0     vdd   sg13_lv_pmos  w=16u    l=0.13u  ng=4    as=4.24p   ad=3.04p   ps=26.12u pd=17.52u
XMD0   dump     code0    src0     vdd   sg13_lv_pmos  w=16u    l=0.13u  ng=4    as=4.24p   ad=3.04p   ps=26.12u pd=17.52u
XMO1   vb_out   code1_b  src1     vdd   sg13_lv_pmos  w=32u    l=0.13u  ng=8    as=7.28p   ad=6.08p   ps=43.64u pd=35.04u
XMD1   dump     code1    src1     vdd   sg13_lv_pmos  w=32u    l=0.13u  ng=8    as=7.28p   ad=6.08p   ps=43.64u pd=35.04u
XMO2   vb_out   code2_b  src2     vdd   sg13_lv_pmos  w=64u    l=0.13u  ng=16   as=13.36p  ad=12.16p  ps=78.68u pd=70.08u
XMD2   dump     code2    src2     vdd   sg13_lv_pmos  w=64u    l=0.13u  ng=16   as=13.36p  ad=12.16p  ps=78.68u pd=70.08u
XMO3   vb_out   code3_b  src3     vdd   sg13_lv_pmos  w=128u   l=0.13u  ng=32   as=25.52p  ad=24.32p  ps=148.8u pd=140.2u
XMD3   dump     code3    src3     vdd   sg13_lv_pmos  w=128u   l=0.13u  ng=32   as=25.52p  ad=24.32p  ps=148.8u pd=140.2u
XMO4   vb_out   code4_b  src4     vdd   sg13_lv_pmos  w=256u   l=0.13u  ng=64   as=49.84p  ad=48.64p  ps=288.9u pd=280.3u
XMD4   dump     code4    src4     vdd   sg13_lv_pmos  w=256u   l=0.13u  ng=64   as=49.84p  ad=48.64p  ps=288.9u pd=280.3u

* ---------------------------------------------------------------------------
* Dump load
* ---------------------------------------------------------------------------
* Dumped current goes into four output units. They hold the dump node
* within 60 mV of vb_out up to code 20 and 0.16 V at code 30. With the
* dump at gnd the cell drains swing 0.45 V, and their Cgd kicks vbp so far
* that a code step takes longer than 80 ns to settle to 1/8 LSB.
XQD1   dump     dump     edump1   gnd   npn13G2       Nx=1
XQD2   dump     dump     edump2   gnd   npn13G2       Nx=1
XQD3   dump     dump     edump3   gnd   npn13G2       Nx=1
XQD4   dump     dump     edump4   gnd   npn13G2       Nx=1
XRD1   edump1   gnd      gnd            rppd          w=2u     l=0.5u  b=0
XRD2   edump2   gnd      gnd            rppd          w=2u     l=0.5u  b=0
XRD3   edump3   gnd      gnd            rppd          w=2u     l=0.5u  b=0
XRD4   edump4   gnd      gnd            rppd          w=2u     l=0.5u  b=0

.ends pa_dac
