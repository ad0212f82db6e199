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
  The sp bench (henspan/sp_bench.py) runs the search as a transient with the
  RTL in d_cosim, then runs the AC analyses in a second deck in which the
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
  (schematic, trim bench at fast_cold through signoff sim).

Fix
  None yet. The forcing phase was taken out of the trim bench, and the
  per-sample ratio is listed in signoff/pending. The systematic ratio error
  comes from benches/design/rf_rep.sp.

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
