* ============================================================================
* pa_cmp.sp    Replica current comparator, REP against VCC
* ============================================================================

.subckt pa_cmp rep vcc trim_on cmp vdd gnd

* ---------------------------------------------------------------------------
* Enable
* ---------------------------------------------------------------------------
XMEN1  en_b    trim_on  gnd     gnd   sg13_lv_nmos  w=1u    l=0.13u  ng=1   as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u
XMEP1  en_b    trim_on  vdd     vdd   sg13_lv_pmos  w=2u    l=0.13u  ng=1   as=0.68p   ad=0.68p   ps=4.68u   pd=4.68u
XMEN2  en      en_b     gnd     gnd   sg13_lv_nmos  w=1u    l=0.13u  ng=1   as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u
XMEP2  en      en_b     vdd     vdd   sg13_lv_pmos  w=2u    l=0.13u  ng=1   as=0.68p   ad=0.68p   ps=4.68u   pd=4.68u

* ---------------------------------------------------------------------------
* Bias from a resistor
* ---------------------------------------------------------------------------
XMPB   nbias_r en_b     vdd     vdd   sg13_lv_pmos  w=2u    l=0.13u  ng=1   as=0.68p   ad=0.68p   ps=4.68u   pd=4.68u    ; supply switch, no current while off
XRB    nbias_r nbias    gnd           rhigh         w=0.5u  l=54u    b=0                                                    ; 160 kohm, 6 uA at tt, 3.7 to 10 uA over corners
XMNB   nbias   nbias    gnd     gnd   sg13_lv_nmos  w=2u    l=1u     ng=1   as=0.68p   ad=0.68p   ps=4.68u   pd=4.68u
XMNBO  nbias   en_b     gnd     gnd   sg13_lv_nmos  w=0.5u  l=0.13u  ng=1   as=0.17p   ad=0.17p   ps=1.68u   pd=1.68u    ; holds the mirrors off
XMNR   gate_cg nbias    gnd     gnd   sg13_lv_nmos  w=2u    l=1u     ng=1   as=0.68p   ad=0.68p   ps=4.68u   pd=4.68u
XMNP   pbias   nbias    gnd     gnd   sg13_lv_nmos  w=2u    l=1u     ng=1   as=0.68p   ad=0.68p   ps=4.68u   pd=4.68u
XMPP   pbias   pbias    vdd     vdd   sg13_lv_pmos  w=2u    l=1u     ng=1   as=0.68p   ad=0.68p   ps=4.68u   pd=4.68u
XMPPO  pbias   en       vdd     vdd   sg13_lv_pmos  w=0.5u  l=0.13u  ng=1   as=0.17p   ad=0.17p   ps=1.68u   pd=1.68u

* ---------------------------------------------------------------------------
* Common-gate input and clamp
* ---------------------------------------------------------------------------
* XMPCG copies XMPR, so it draws the bias current from rep when rep equals
* vcc. Above vcc it takes the excess of I_TRIM, 0.9 mA at vcc + 0.2 V, and
* XQCL carries that to gnd. At the trip sense sits at one Vgs of XMN1, near
* 0.5 V, where XQCL leaks under 0.5 uA.
XMPR   gate_cg gate_cg  vcc     vcc   sg13_lv_pmos  w=980u  l=0.2u   ng=196 as=187.7p  ad=186.2p  ps=1065u   pd=1054u    ; sets gate_cg one Vsg below vcc, L for low DIBL
XMPGO  gate_cg en       vcc     vcc   sg13_lv_pmos  w=0.5u  l=0.13u  ng=1   as=0.17p   ad=0.17p   ps=1.68u   pd=1.68u
XCG    gate_cg vcc                    cap_cmim      w=82u   l=82u                                                          ; 10 pF, holds gate_cg against the kick of rep
XMPCG  sense   gate_cg  rep     rep   sg13_lv_pmos  w=980u  l=0.2u   ng=196 as=187.7p  ad=186.2p  ps=1065u   pd=1054u    ; own well at rep, as XMPR at vcc
XQCL   sense   sense    gnd     gnd   npn13G2       Nx=2                                                                     ; clamp current to gnd
XMN1   sense   sense    gnd     gnd   sg13_lv_nmos  w=1u    l=2u     ng=1   as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u    ; strong inversion at 5 uA, keeps the mirror exact

* ---------------------------------------------------------------------------
* Current comparison
* ---------------------------------------------------------------------------
XMN2   decide  sense    gnd     gnd   sg13_lv_nmos  w=1u    l=2u     ng=1   as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u    ; copy of XMN1
XMPX   decide  pbias    vdd     vdd   sg13_lv_pmos  w=2u    l=1u     ng=1   as=0.68p   ad=0.68p   ps=4.68u   pd=4.68u    ; copy of the XMNR current, the trip level
XMNXO  decide  en_b     gnd     gnd   sg13_lv_nmos  w=0.5u  l=0.13u  ng=1   as=0.17p   ad=0.17p   ps=1.68u   pd=1.68u

* ---------------------------------------------------------------------------
* Output, low while off
* ---------------------------------------------------------------------------
XMON1  dec_b   decide   gnd     gnd   sg13_lv_nmos  w=0.5u  l=0.13u  ng=1   as=0.17p   ad=0.17p   ps=1.68u   pd=1.68u
XMOP1  dec_b   decide   vdd     vdd   sg13_lv_pmos  w=1u    l=0.13u  ng=1   as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u
XMON2  cmp     dec_b    gnd     gnd   sg13_lv_nmos  w=1u    l=0.13u  ng=1   as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u
XMON3  cmp     en_b     gnd     gnd   sg13_lv_nmos  w=1u    l=0.13u  ng=1   as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u
XMOP2  cmp_m   dec_b    vdd     vdd   sg13_lv_pmos  w=2u    l=0.13u  ng=1   as=0.68p   ad=0.68p   ps=4.68u   pd=4.68u
XMOP3  cmp     en_b     cmp_m   vdd   sg13_lv_pmos  w=2u    l=0.13u  ng=1   as=0.68p   ad=0.68p   ps=4.68u   pd=4.68u

* ---------------------------------------------------------------------------
* rep while off and at saturation
* ---------------------------------------------------------------------------
XMPRO  rep     en       vcc     vcc   sg13_lv_pmos  w=2u    l=0.13u  ng=1   as=0.68p   ad=0.68p   ps=4.68u   pd=4.68u    ; ties rep to vcc while off
XMNAS  vdd     en       rep     gnd   sg13_lv_nmos  w=100u  l=0.13u  ng=20  as=20.5p   ad=19p     ps=118.2u  pd=107.6u   ; sources the excess below 0.6 V, keeps the replica out of saturation

.ends pa_cmp
