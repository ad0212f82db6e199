*******************************************************************************
* out_wires.sp  estimated wiring of the redrawn output array
*******************************************************************************

* Estimate for the four-row, edge-fed pa_out until its extraction lands. The
* RF design benches place it at pa_out's ports, inside the bus inductance of
* pa_out_bus. ip/pa_out.sp stays free of it, so the extracted netlist never
* counts the wiring twice.
.subckt pa_out_wires base_p base_n col_p col_n gnd

* --- collectors, 50 fF each to ground and 5 fF between them ------------------

xwcp    col_p   gnd     cparasitic  c=50f
xwcn    col_n   gnd     cparasitic  c=50f
xwcc    col_p   col_n   cparasitic  c=5f

* --- bases, 45 fF each to ground and 12 fF between them -----------------------

xwbp    base_p  gnd     cparasitic  c=45f
xwbn    base_n  gnd     cparasitic  c=45f
xwbb    base_p  base_n  cparasitic  c=12f

.ends pa_out_wires
