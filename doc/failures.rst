==================
henspan failures
==================

Each design or bench failure met while building henspan is kept here with its
cause and its fix.

1. Search logic never left reset in d_cosim
============================================

Cause
  TRST_N was held low from time zero. Icarus saw no falling edge at the
  asynchronous reset, so every register stayed unknown, and d_cosim drove
  every output low.

Fix
  The tester model in benches/harness.sp powers up with TRST_N high, pulls it
  low for 100 ns and releases it, as a production tester does. The logic is
  unchanged.

2. A second analysis after reset found no logic
================================================

Cause
  The first plan ran the search, changed FUSE with alterparam and ran the RF
  analysis after a reset. Icarus refuses to run a VVP image twice ("This VVP
  simulation has already run and can not be reused"), so the second run had no
  logic at all.

Fix
  Every transient bench is one run. The tester reads CODE back at the end of
  the search, latches it into FUSE and raises FUSE_VALID, and the RF part
  follows in the same transient.

3. S-parameters saw the logic at code 0
========================================

Cause
  d_cosim holds every output at zero outside a transient, so an AC analysis
  after the search linearised the amplifier at code 0 with the replica and
  comparator off, whatever FUSE held.

Fix
  The sp bench is a two-phase command (henspan/mission.py). It runs the
  search as a transient with the RTL in d_cosim (benches/search.sp), then
  runs the AC analyses of benches/sp_ac.sp in a second deck in which the
  logic is its synthesised netlist of kit cells (build/logic/trim_logic_gates.sp),
  so that FUSE_VALID selects FUSE at DC exactly as the RTL does.

4. The search transient crawled at the RF time step
====================================================

Cause
  With a tstart of 1.2 us and no maximum step given, ngspice limited the step
  to (tstop - tstart)/50, 30 ps, over the whole search.

Fix
  The benches give a maximum step of 1 ns, and a pulse source whose edges start
  with the tone holds the step below 0.6 ps in the RF part only.

5. The power sweep stalled after the search
============================================

Cause
  With the tone starting 1.2 us into the run, ngspice could not shorten the
  step far enough (it stopped at 1.25e-21 s, a few units of the time's last
  digit) when the saturated output pair needed it, and aborted with "Timestep
  too small" at the +2 dBm step, with either integration method (schematic,
  pa bench at tt through signoff sim).

Fix
  The pa bench runs in two phases (henspan/mission.py): the search as its own
  transient, then the power sweep in a fresh run that starts at time zero in
  mission mode with the found code on FUSE.

6. Forcing ITRIM to VCC stalled the trim bench
===============================================

Cause
  To read the open-loop replica ratio the tester was to hold ITRIM at VCC
  while a second search held the replica on. At fast_cold that run crawled
  for more than 5 minutes, with a relay of 1 or 20 ohm and with a plain
  resistor alike, while the same deck without the forcing took 45 s
  (schematic, trim bench at fast_cold through signoff sim). With ITRIM held
  at VCC the comparator's common-gate input carries exactly its own bias, so
  the comparator sits at its trip point, which is the likely reason that the
  clocked search crawled. That forcing was not run again.

Fix
  No search runs while ITRIM is held. The trim bench reads the ratio in a
  second ngspice run of the same sample (henspan/trim.py,
  benches/trim_ratio.sp), at two DC operating points with the logic replaced
  by its pin buffers, so that no clock edge reaches the comparator. A
  transient with the gate-level logic, one TCLK edge and ITRIM held at the
  collector voltage did not stall at fast_cold either, but it cost 26 s of
  analysis for 100 ns and the replica had not reached its temperature by then.

7. A DAC step settled too slowly with the off current dumped to ground
=======================================================================

Cause
  With each steering switch dumping its current to ground, the dump node
  swung to ground and back on every code change, and a step was still 1.8/8
  LSB away from its end value 80 ns after the change (schematic,
  benches/design/bias_trim.sp).

Fix
  The dump current goes into four output units, which hold the dump node near
  VB_OUT. The same step is now within 0.22/8 LSB at 80 ns.

8. The interstage peaked at 30 GHz
===================================

Cause
  An output unit whose emitter ballast is bypassed by a small capacitor shows
  a negative input resistance below the band, which the interstage turned
  into a gain peak near 30 GHz.

Fix
  Each output unit's bypass is 1 pF, which keeps that region below 15 GHz,
  where the interstage has no resonance.

9. The IREF mirror was 10% off
===============================

Cause
  A plain NMOS mirror at this density ran its diode at 0.45 V and its copy at
  0.6 to 0.8 V, and channel-length modulation moved the copy by 10%.

Fix
  Both branches are self-cascoded, which holds the mirror devices at equal
  drain voltage.

10. Self-heating limiter reports NaN in mission mode
====================================================

Cause
  Every mission-mode deck (phase two of the sp, pa and stab benches) prints
  "The temperature limiting function received NaN" once, before its
  operating point converges. npn13G2 is the kit's VBIC model with
  self-heating (selft=1), and the message comes from ngspice's limiter on the
  temperature rise of a thermal node, which names no device. It is raised
  on the way to an operating point, while the Newton iterations run far from
  it, and dynamic gmin stepping then converges. The search decks of the
  stab bench print it too at slow_cold, slow_hot and fast_hot, where the
  operating point is solved with the supplies at zero, and there the log
  shows the runaway as "voltage is greater than specified by vmax" on every
  ballast resistor just before the message.

  The cause was narrowed in copies of the tt mission deck of the sp bench
  with an operating point only (schematic). The message stays when the logic
  is replaced by resistors, when the replica and the comparator clamp (the
  devices at zero current) lose their self-heating, with code 0 and with
  FUSE_VALID low. It goes only when every npn13G2 has selft=0, and it comes
  back when any one group alone keeps selft=1, even the comparator clamp,
  which carries 3 fA at the solution. No single device or floating node
  raises it.

  The operating point was compared with a transient of the same deck whose
  supplies, IREF and fuse drive ramp from zero in 20 ns, which prints no
  message, read at 1.5 us. The table gives a biased device of every group at
  tt (schematic).

  ========================== =========== =========== ===========
  Device                     Ic, op      Ic, ramp    dT, op
  ========================== =========== =========== ===========
  Output unit (xp00, xn23)   375.33 uA   375.33 uA   4.93 K
  Driver unit (xp0)          603.01 uA   603.01 uA   7.97 K
  VB_DRV reference (XQD)     594.20 uA   594.20 uA   5.76 K
  VB_OUT reference (XQR1)    369.26 uA   369.26 uA   3.50 K
  DAC dump unit (XQD1)       274.68 uA   274.68 uA   2.57 K
  ========================== =========== =========== ===========

  Every collector current and temperature rise agrees within 2e-8, and the
  VCC and VDD currents within 3e-7. Only the off replica (1.2 pA) and the off
  comparator's sense node, which leakage alone holds and which was still
  settling at 1.5 us, differ, and they carry no current that matters.

Fix
  None needed. The message comes from the solver's path to the operating
  point, not from the point, which is the one that the powered-up circuit
  settles to.

11. Iq at mid code was read before the DAC had settled
=======================================================

Cause
  The trim bench read Iq at mid code 320 to 340 ns into its transient. The
  DAC's gate line (about 30 pF of source gates on the diode of pa_bias)
  settles from power-up with a time constant near 35 ns, and at 330 ns Iq was
  still 0.09% under its operating point (19.860 against 19.878 mA, fast_cold
  without mismatch). The same-sample check of the replica ratio run, which
  reads Iq at an operating point, then failed at 0.103% on fast_cold
  sample 1 (schematic, trim bench through signoff sim).

Fix
  The trim bench starts its tester 100 ns later than the other benches
  (benches/trim.sp). The two runs now agree within 0.006% at fast_cold and
  0.02% at slow_cold.

12. A resistor at pa_out's ground pin carried no current
=========================================================

Cause
  The shared ground return of the output array and the replica (design
  review B6) was put into the trim bench as 20 mohm between pa_out's ground
  pin and the macro's ground. ngspice maps every node named gnd to ground,
  also a port of a subcircuit, so the array and the replica still returned
  straight to ground and the resistor's far node sat at 0 V. Iq at mid code
  was unchanged to five digits (schematic, trim bench at fast_cold).

Fix
  None in the benches. The resistor was taken out again. A return shared with
  the array can be estimated only once pa_out's ground port has a name of its
  own, which is a change to ip/pa_out.sp and ip/henspan.sp. The same holds for
  every block whose ground port is named gnd. pa_out later gained the ports
  vee and vee_rep for the two emitter straps, whose estimated resistance is
  in ip/henspan.sp.


13. Two PMOS gates of pa_bias were left open
============================================

Cause
  The Metal1 link between the gate straps of two PCells in one row started
  at the edge of the first device. The wire helper extends a wire by half its
  width, so the link ended 10 nm short of the strap. LVS found the second
  device's gate on a net of its own, and DRC found the notch (M1.b).

Fix
  Links between gate straps run from the last gate of one device to the
  first gate of the next (layout/pa_bias.py).

14. First DRC runs of the drawn blocks
======================================

Cause
  Metal2 lanes split a 2 um finger in thirds, which put edges off the 5 nm
  grid. A via stack from Metal1 to Metal3 leaves a Metal2 pad of 0.058 um²,
  under the 0.144 um² minimum (M2.d). Gate contacts of the end fingers of a
  0.13 um device stood out of a poly strap as wide as the gates (Cnt.g).

Fix
  Every shape and via is placed on the 5 nm grid, a stack over more than one
  via gets 0.4 um pads on its inner metals, and the poly strap encloses the
  contacts at its ends (layout/kit.py).

15. The extracted DAC stalled its bench
=======================================

Cause
  Magic extracts each finger as a device. pa_dac came out as 3,392 PMOS
  fingers (848 of them shorted dummies) against the schematic's 32 MOS
  devices, and its bench, a 9.6 us code sweep, had not finished after 10
  minutes at any corner (first ``signoff run signoff/pa_dac.toml``).

Fix
  ``make merged`` extracts each drawn block with ``signoff extract`` and
  merges parallel fingers of equal length and nets into one device with the
  summed width, finger count and junction areas, dropping shorted dummies
  (layout/merge_fingers.py). Every capacitor is kept. The configurations
  simulate these netlists (``extracted``), and pa_dac's bench runs in about
  20 s a corner.

16. A layout fault could not reach the merged netlist
=====================================================

Cause
  ``signoff extract`` stops when the layout does not match the schematic, so
  a planted connectivity fault broke ``make merged`` and with it the fault's
  build.

Fix
  ``make layout`` only draws the GDS, and ``make merged`` is a target of its
  own that ``make signoff`` depends on. A planted layout fault is built with
  ``make layout`` and caught by LVS on the GDS.

17. Fast transistors with slow passives made the output pair oscillate
=======================================================================

Cause
  The neutralization capacitors were MIM, which follows the capacitor corner,
  while the base-collector capacitance that they cancel follows the HBT
  corner. With bcs HBT (cjc 0.87) and wcs capacitors (1.1) the output pair was
  over-neutralized by 26%, and K fell to -1.93 at 85 GHz with abs(S22) of
  1.07 (ff, 1.3 V, 0 C, schematic, sp bench through signoff sim). Scaling the
  output capacitors alone by 1/1.26 gave K of 45, which showed the cause.

Fix
  Each pair is neutralized by dummy npn13G2 units, one a unit, whose emitter
  is tied to its base, so that only the base-collector junction acts. Its
  capacitance is within 1% of the biased unit's feedback capacitance (the
  imaginary part of Y12 at 52 GHz) at tt, the four main corners and both
  passive crossings. The lowest K over the nine corners and crossings is now
  above 300.

18. Slow transistors with fast passives lost the top band edge
===============================================================

Cause
  The same MIM neutralization left the pair under-neutralized by 20% with wcs
  HBT and bcs capacitors, and the slower device shifted the interstage's
  upper resonance down, so S21 fell to 10.03 dB at 62 GHz with 4.24 dB of
  flatness (ss, 1.1 V, 85 C, schematic).

Fix
  The neutralization that tracks Cbc, and an interstage and output network
  made broader: 2 x 55 ohm for R1 (was 2 x 40 ohm), 110 pH for L3 with 300
  ohm across it, and 37 fF for C3. S21 at 62 GHz is 12.37 dB and the
  flatness 2.69 dB at that crossing.

19. The output array's bus inductance detuned both networks
============================================================

Cause
  An estimate of the drawn output array's buses (16 pH a side at the
  collectors, 7.5 to 10 pH at the bases) put in series at pa_out's boundary
  moved the band down and raised the flatness to 4.5 dB at tt and 7.1 dB at
  slow_hot (schematic with the estimate).

Fix
  The bus inductance is taken into the networks: the output transformer's
  primary halves are drawn 16 pH smaller with the same mutual inductances,
  and the interstage's series inductor 7.5 pH smaller a leg. The array is
  made of pair cells whose 0.5 pF bypass sits between the two emitters, a
  quarter of the area of two grounded 1 pF caps, so that the buses stay short
  enough for the estimate.

20. The mission-mode operating point failed at slow_cold
=========================================================

Cause
  After the networks changed, the operating point of the sp bench's second
  phase at slow_cold (code 17) found no solution by gmin or source stepping.
  ngspice fell back to a transient operating point, which ran for more than
  10 minutes. Removing any one of several unrelated parts (the dummies, the
  bus inductors, the damping resistor) let it converge, so no single part was
  at fault.

Fix
  rshunt=1e10 in the shared spice options of signoff/henspan.cells.toml puts
  10 Gohm from every node to ground. The same run converges in seconds, and
  at tt the S-parameters are unchanged.

21. The output pair's common mode rang at 46 GHz at fast_cold
==============================================================

Cause
  The first CI run after the dummy neutralization failed stability_decay at
  fast_cold (0.954) and six trim runs there ran past their time-out. A kick
  on the bases left a 46 GHz common-mode oscillation of 50 mV peak to peak in
  both pairs that had not decayed 1.4 ns later, and an unkicked run decayed
  with a Q near 80. Cross-coupled dummies cancel Cbc for the differential
  mode but double it for the common mode, and the output pair's base and
  collector centre taps both looked into low impedance. A run with the
  driver's dummies removed still rang, while 1 ohm at the output network's
  centre tap or 3.3 ohm at the interstage's secondary centre tap damped it
  (stab_kick fast run, ff, bcs, 1.3 V, 0 C, schematic). The trim runs stalled
  because the search transient had to follow the same oscillation.

Fix
  3.3 ohm of rsil between the interstage secondary's centre tap and VB_OUT,
  which only the common mode and the array's base current cross. The stab
  figure at fast_cold is 0.0066, twenty trim samples there take 45 s each at
  most, and S21 at tt is unchanged to 0.03 dB. The resistor at the output
  network's tap was not taken, because it carries the whole collector current.

22. The drawn output array detuned both networks
=================================================

Cause
  The first drawing of pa_out added about 380 fF of wiring to each base
  (90 fF of it between base_p and base_n) and 123 fF to each collector, where
  10 fF and 15 fF had been estimated. With its extracted netlist in the macro
  S21 fell to 11.2 / 7.5 / 3.1 dB at 42 / 52 / 62 GHz at tt (sp bench,
  signoff sim, extracted pa_out). The drawn array is also 124 um tall rather
  than the planned 44 um, so the collector feed from the channel to the
  array's edge is 62 um and the buses carry 33.5 pH a side at the collectors
  and 12 pH and 3.5 ohm at the bases, against 16 pH and 7.5 pH planned.

Fix
  Three attempts, each on the extracted pa_out with the bus estimates of its
  own geometry, sp bench at tt and slow_hot (signoff sim).

  1. First drawing, networks as designed: 11.2 / 7.5 / 3.1 dB at tt.
  2. Base buses redrawn on single Metal5 lines between the actives and the
     dummies, 4.5 um apart, which cut the base wiring to 89 to 94 fF
     (13.6 fF between the bases); the collectors stayed at 118 fF:
     17.7 / 10.4 / 3.3 dB at tt and 12.6 / 5.5 / -2.1 dB at slow_hot.
  3. The interstage scaled for the drawn base load (every inductance and R1
     by 1/1.45, C1 by 1.45, the series inductor L2s left out because the base
     bus alone exceeds it) and the driver grown from 8 to 12 units a side, so
     that the stage keeps its gain: 18.1 / 12.5 / 5.1 dB at tt and
     13.4 / 7.3 / -0.6 dB at slow_hot. This is the design now.

  The output network cannot be scaled the same way. Absorbing 118 fF more at
  each collector needs primary halves about 0.8 times as large, while the
  33.5 pH of collector bus already takes more than the 27 pH drawn for each
  half, and a smaller half cannot keep its coupling to the secondary. With
  the planned 16 pH of collector bus and the primary scaled by 0.8, the same
  array gave 16.3 / 16.3 / 13.4 dB at tt but still 12.6 / 11.5 / 7.8 dB and
  4.9 dB of flatness at slow_hot, so the collector wiring alone exceeds what
  the band allows. The array needs a new floorplan (a shorter collector feed
  and fewer, shorter device connections on each collector) before the output
  network can be redesigned around it. The rows that miss are listed in
  signoff/pending with their figures.

23. The model read Psat high by up to 0.56 dB
=============================================

Cause
  The first cascade fitted each stage to Rapp's AM-AM with Saleh's AM-PM,
  took each stage's gain against its own first power step, and integrated
  its transients with gear. Its Psat at 52 GHz lay 0.21 dB above the
  macro's at tt and 0.56 dB above at slow_hot (model bench, signoff sim,
  extracted core). Three causes were found on the slow_hot and fast_cold
  runs. Gear at 0.5 ps (38 points a period) read the small-signal gain of
  the resonant networks 0.27 dB under the AC run, in the block runs and in
  the macro alike, while the cascade's linear part comes from AC. The
  two-parameter fits lay 0.2 to 0.45 dB from their points, worst for the
  output stage at fast_cold, whose gain falls 0.7 dB at small drive in
  class AB. And that early compression made the first step a false
  reference.

Fix
  Three attempts, each at the five corners on the extracted core.

  1. Output stage against the base voltage that its Norton drive would give
     a linear stage, Rapp and Saleh, gear: psat_err_db 0.21 (tt) to 0.56
     (slow_hot).
  2. Output stage against its own measured base voltage: 0.002 (tt), 0.36
     (slow_hot) and 0.44 dB (fast_cold). The phase of the base voltage,
     which the output pair's input loads, was then left out of the model,
     and its AM-PM lay up to 4.9 degrees off the macro's at +4 dBm
     (fast_cold).
  3. Each stage fitted to a fifth-order memoryless polynomial, which lies
     within 0.3 dB and 1.2 degrees of its points, each gain taken against
     the AC run's, the output stage against its Norton drive as in 1, and
     the model's three transients integrated with trap, which at 0.5 ps
     reads the small-signal gain within 0.1 dB of AC, as gear does at
     0.25 ps for twice the run time. Recomputed on the runs of 2: 0.01 to
     0.15 dB, with the output phase within 0.93 degree of the macro's at 0,
     +2 and +4 dBm. This is the model now.

  The pa bench then integrated with gear at 0.5 ps, so its Psat read about
  0.15 dB under a trap run of the same macro at slow_hot (5.79 against
  5.94 dBm). It now integrates with gear at 0.25 ps (benches/pa_rf.sp).

24. The tester forced ITRIM while the replica was off
=====================================================

Cause
  The simulated tester (benches/harness.sp) forced I_TRIM from 50 ns before
  the edge that samples TSTART to 50 ns after DONE. While the replica is off
  only a 2 um PMOS holds ITRIM, and the pin rose to 1.79 V at tt and 1.80 V
  at fast_hot, above the 1.6 V to which the model cards hold (search deck
  with the pin saved, tt and fast_hot, extracted core).

Fix
  The tester ramps I_TRIM up from the sampling edge and down from the edge
  that raises DONE, in 10 ns each, as the datasheet's procedure says. The
  search finds the same codes (13 at tt, 10 at fast_hot), and the pin stays
  at 1.66 V or less, that peak lasting a few nanoseconds at DONE at fast_hot.

25. ngspice crashed in the trim budget's run on another machine
================================================================

Cause
  The CI run of c3bd5e4 on another machine stopped in the fault run of
  onet_series_in_nh: ngspice died with signal 11 in benches/model_trim.sp
  at tt, where the same deck ran clean here many times (24 runs in a row).
  Under valgrind the deck showed 3800 reads and writes of freed memory, all
  in the operating point that followed its DC sweep of the fuse code. Small
  decks narrowed it down: any analysis after a DC sweep in the same run
  touches freed memory (a one-point sweep then an operating point), while an
  operating point before a sweep, or two operating points, do not. Writes
  into freed memory crash or not with the heap's layout, which moves with
  the length of the run folder's path; the CI machine's is longer.

Fix
  The deck now runs each code as an operating point of its own, keeping its
  figures in the constants plot, and sweeps ITRIM last, reading the
  replica's current at the trip between the two points that straddle it
  instead of in an operating point after the sweep. Under valgrind it shows
  no error. The figures move by 1e-5 of themselves or less (tt, with the
  fault applied, before and after). No other deck of the project runs an
  analysis after a DC sweep.

26. The redrawn output array first over-neutralized the pairs
=============================================================

Cause
  The output array was redrawn in four rows with its collector edge facing
  pa_onet (doc/layout.rst, section 4), and both networks were re-centred on
  its estimate. The sign-off sp bench on the extracted array then met every
  row at slow_hot (16.49 / 15.66 / 15.52 dB at 42 / 52 / 62 GHz, 1.18 dB of
  flatness), but with fast transistors and slow passives S21 peaked at
  28.5 dB near 74 GHz, flatness was 4.70 dB and K fell to 3.28 at 77 GHz.
  Each collector bus coupled 8.7 fF to the other side's Metal4 base bus,
  which lay beside it, and the drawn array's differential feedback
  capacitance was -4.1 fF where the schematic's is about zero. The coupling
  adds to the dummies' neutralization and does not follow the HBT corner.

Fix
  The attempts on the redrawn array, each on the sign-off sp bench (signoff
  sim, extracted pa_out, pa_bias and pa_dac):

  1. Networks of the first drawing with the new array: 15.35 / 12.68 /
     5.07 dB and 10.3 dB of flatness at slow_hot (design bench with the
     array's estimated wiring).
  2. pa_onet at n = 1.6 for the array's 95 fF differential, the interstage
     at a = 1.2 and a driver of eight joined-emitter pair cells: every row
     met at slow_hot and tt on the extracted array, the fast-HBT,
     slow-passive crossing over-neutralized as above.
  3. The base buses moved to their own collectors' sides and the dummies
     mirrored, so that each collector couples 6.2 fF to the other base and
     1.8 fF to its own, and one stack a pair joins both collectors: 2.23 dB
     of flatness and K of 45 at the fast-HBT, slow-passive crossing, 1.48 dB
     and K of 54 at fast_cold. Most of the cross coupling was the dummies'
     emitter metal facing their own collectors (5.9 fF, 3 fF of it inside
     the kit's npn13G2 cell), not the buses, so transposing the buses alone
     would have recovered about 0.65 fF. This is the drawing now.

27. The faster search deck stopped at the slow-HBT, fast-passive crossing
=========================================================================

Cause
  The search transient was sped up by putting trtol back to ngspice's
  default of 7 (XSPICE lowers it to 1 in any deck with A devices), letting
  the step grow to 10 ns between tester edges, and factoring with KLU. At
  the crossing of slow transistors with fast passives the search then
  stopped at 568 ns with "timestep too small" in the comparator's input
  pair. Each setting alone ran: trtol 7 with 1 ns steps found code 15 in
  12 s, and 10 ns steps with XSPICE's trtol found it in 16 s.

Fix
  benches/search.sp keeps trtol at 7 and KLU but limits the step to 1 ns, as
  before. The trim deck had kept 10 ns steps, which ran its 101 samples at
  the five corners on the first drawn array, but on the redrawn core one
  sample (slow_hot, sample 13) stopped the same way in the driver, so it
  limits the step to 1 ns too.

28. The collector vias took the peak PAE under 9% at slow_hot
=============================================================

Cause
  Extraction gives capacitance only, so the via resistance of the output
  array's collector stacks never reached the benches. At the kit's 9 ohm a
  Via1 to Via4, a stack with one via a level is about 39 ohm, and 21 stacks
  in parallel put 1.95 ohm in series with each collector. The collector's
  own impedance at 52 GHz is a parallel 25 ohm and 190 fF a side, whose
  series real part is about 7 ohm, so that resistance costs more than a
  tenth of the output power. Lumped in ip/henspan.sp, it took flatness at
  slow_hot from 1.30 to 3.26 dB and peak PAE from 9.62 to 6.44% (sp and pa
  benches, signoff sim, extracted array).

Fix
  Three attempts on the redrawn array, each with the collector-via estimate
  of its own stacks in ip/henspan.sp, pa and sp benches at slow_hot:

  1. One via a level, 1.95 ohm a side: PAE 6.44%, Psat 8.45 dBm, flatness
     3.26 dB; col_cap 197.3 fF at the slow-HBT, fast-passive crossing.
  2. Three vias a level in a column along the collector link, 0.85 ohm a
     side: PAE 8.28%, Psat 9.31 dBm, flatness 2.22 dB; col_cap 200.6 fF at
     the crossing, over its 200 fF.
  3. Two vias a level, 1.1 ohm a side, and the own base's lane stopped at
     the stack, which saved 0.6 fF of collector capacitance: PAE 7.93%,
     Psat 9.15 dBm, flatness 2.43 dB; col_cap 198.5 fF at the crossing.
     This is the drawing now.

  Peak PAE at slow_hot stayed under the specification's 9% with this
  drawing and the driver of eight pair cells. The driver of ten pair cells
  (ip/pa_drv.sp) then took it to 9.13% (pa bench, CI run of 6b06b56,
  extracted array). The collector stacks can take no more vias within
  200 fF a collector, which is what pa_onet absorbs at the crossing. Units
  of Nx = 2 at half the count would halve the device connections of each
  collector and free about 15 fF for via arrays, at the cost of a new
  replica ratio and new pa_bias reference units, and have not been tried.
