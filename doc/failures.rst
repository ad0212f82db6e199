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
