====================================================
henspan drawn blocks, pa_out, pa_bias and pa_dac
====================================================

1. Description
==============

pa_out, pa_bias and pa_dac are drawn by one klayout.db script,
layout/draw.py, with the kit's PCells (SG13_dev) placed one at a time and the
kit's fixed npn13G2 cell from sg13g2_pr.gds. ``make layout`` writes
build/gds/pa_out.gds, build/gds/pa_bias.gds and build/gds/pa_dac.gds. Their
merged extracted netlists (``make merged``) replace the schematics in every
bench of the macro (signoff/henspan.cells.toml).
``make snapshot`` draws the three blocks into doc/henspan_core.png.

Each block is one module (layout/pa_out.py, layout/pa_bias.py,
layout/pa_dac.py). The shared
helpers in layout/kit.py load the PCell library, place PCells, vias and the
npn13G2 cell, and draw straight wires and port labels. Every MOS PCell is
strapped the same way: a Metal2 lane runs across the fingers for each of its
source and drain nets, with a Via1 on every strip of that net, and a poly
strap with one contact a finger joins the gates on Metal1. Wires run
horizontally on Metal2 and Metal4 and vertically on Metal3. Ports are
labelled on metal in the top cell.

2. pa_bias
==========

The block is 201 by 51 um. The table below lists its parts from bottom to
top.

Extraction gives no via resistance, so the reference units' emitter paths
are drawn to the output array's. Each unit passes 8 Via2 at its emitter and
2 Via2 and 2 Via1 at its ballast (10.1 ohm at the kit's 9 ohm a via), and
each output pair 9 Via1 to its ballast and 12 each of Via1 to Via4 and 2
TopVia1 to its strap (5.1 ohm a pair, 10.2 ohm a unit). With single vias
the units carried 27 ohm each, which would have raised VB_OUT by about 7 mV
against the array and Iq before trim by about 10%. XQD has 5.1 ohm, which a
50 ohm driver unit would see if drawn with the same stacks. The layout
script prints these counts.

.. list-table:: pa_bias floorplan
   :header-rows: 1

   * - Part
     - Devices
     - Matching
   * - Substrate tie
     - ptap1, 200 um long, under the mirror and the ballasts
     -
   * - IREF mirror
     - XMN1 and XMN2 in one 42-finger PCell (2u/2u fingers)
     - 20 drain strips of two fingers each in the order ABABABBABABBABBABABA
       (A for XMN1, B for XMN2), no two A strips side by side, centroids 0.1
       strip apart; one dummy finger with all terminals on gnd at each end
   * - Cascodes
     - XMN1C (18 fingers) and XMN2C (22 fingers) side by side, ties between
     -
   * - PMOS references
     - XMPV as four 80-finger PCells in two rows, XMPD (32 fingers) above,
       in one NWell with a tie above and below
     -
   * - HBT references
     - XQR1 to XQR7 with their rppd ballasts, 8 um apart, and XQD with its
       4 um ballast at the end
     - separate instances side by side, so their area draws average; each
       unit's emitter reaches its ballast through via arrays of 10.1 ohm,
       against 10.2 ohm a unit in the output array

3. pa_dac
=========

The block is 415 by 227 um. The unit sources fill a 15 by 9 core of unit
cells (64u/0.5u in 16 fingers, one PCell each) inside a ring of dummy cells.
The core holds the 134 units of the schematic (71 fill, 1 half-LSB, and 2, 4,
8, 16 and 32 for the bits) and one dummy. Every group but the fill is
point-symmetric about the centre of the core, and the half-LSB unit sits at
the centre, so all groups share one centroid. The fill's odd unit faces the
core's dummy. Dummy cells have gate, source and drain on VDD.

Each row of cells has a channel above it with one Metal2 track for each of
the seven source nets and an NWell tie. A Metal3 jumper takes every cell's
drain lane to its track, and seven Metal3 trunks at the right of the array
join the tracks of each net and carry it down to the steering switches.
The output switches stand in one column and the dump switches in another,
with the VB_OUT bus between them and the dump bus beside. Thirteen Metal3
gate lines beside the switches carry gnd, trim_on, code0 to code4 and their
inverses, and each switch's gate strap reaches its line on Metal4. The six
inverters are stacked to the right of the gate lines, and the four npn13G2
dump units with their ballasts sit below the dump switches.

4. pa_out
=========

4.1 Floorplan
-------------

The output array is placed with its collector edge facing pa_onet, and each
collector bus runs directly over the devices whose collectors it joins. The
first drawing, two rows of 16 pair cells facing a collector channel (395 by
124 um), is kept below as the reference. Its feed from the channel's centre
line to the array's edge was 61.8 um, so the collector bus carried 33.5 pH
a side, and the 48 device connections of each collector (dummy lanes, Metal3
stubs across the channel and via stacks) added 118 fF, where the output
network absorbed about 161 fF in all.

Each arrangement was estimated from its geometry before one was drawn, with
the coefficients below.

* A coupled pair of strips of width w, thickness t and centre distance D has
  a loop inductance of (mu0/pi) ln(D/g) a unit length, with g = 0.2235 (w + t)
  (Grover, Inductance Calculations, chapters on geometric mean distances and
  parallel bars). A bus fed at its centre and tapped evenly acts as a twelfth
  of its length. The feed counts in full, from the centre line between the
  two collector buses to the array's edge.
* TopMetal2 capacitance is Magic's: 3.23 aF/um2 of area and 31.2 aF/um of edge
  to the substrate, and 227/(s + 1.89) aF/um between two lines s um apart.
* Device capacitance is the schematic's at 52 GHz (out_alone with
  ``--schematic``), 135 to 157 fF a collector for 24 units a side and 118 to
  137 fF for 21. Each via stack from a collector to its bus was taken at
  0.3 fF.
* The replica ratio's standard deviation is 10% d sqrt(1/n_replica +
  1/n_output), counted in instances, with the measured d of 0.47 to 0.54.

All arrangements use the new pair cell of ip/pa_out.sp, whose two emitters
are joined with one 50 ohm ballast and no bypass MIM. The differential
signal sees the joined emitters at every frequency, and the common mode sees
the same ballast as before, so the 32 MIMs that filled most of each old cell
are gone. All keep N = 3. The table below compares three arrangements with
the first drawing, at a column pitch of 9 um assumed before the pitch rule
was known.

.. list-table:: Output array arrangements, estimated before drawing
   :header-rows: 1

   * - Figure
     - First drawing
     - Two rows, edge-fed, 21 units
     - Four rows, edge-fed, 24 units
     - Four rows, edge-fed, 21 units
   * - Output and replica cells
     - 24 and 8
     - 21 and 7
     - 24 and 8
     - 21 and 7
   * - Collector buses, TopMetal2
     - 10 um wide, D = 18 um, 360 um long
     - 10 um wide over one device row each, D = 15 um, 420 um long
     - 15 um wide over two device rows each, D = 20 um, 288 um long
     - 15 um wide over two device rows each, D = 20 um, 250 um long
   * - Feed plus a twelfth of the bus
     - 61.8 + 30.0 um at 0.73 pH/um
     - 12.5 + 35.0 um at 0.66 pH/um
     - 17.5 + 24.0 um at 0.64 pH/um
     - 17.5 + 20.8 um at 0.64 pH/um
   * - Collector bus, a side
     - 33.5 pH
     - 15.6 pH
     - 13.3 pH
     - 12.3 pH
   * - Collector wiring, to ground and to the other collector
     - 118 fF in all (extracted)
     - 40 and 14 fF
     - 37 and 10 fF
     - 34 and 8 fF
   * - Collector capacitance, devices and wiring
     - 251 to 274 fF (extracted)
     - 172 to 191 fF
     - 182 to 204 fF
     - 160 to 179 fF
   * - Base buses, Metal5 0.5 um wide and 4.5 um apart
     - 89 to 94 fF a base, 12 pH and 3.5 ohm a side
     - 25 fF of bus, 21 pH and 6.2 ohm a side
     - 17 fF of bus, 14 pH and 4.2 ohm a side
     - 15 fF of bus, 13 pH and 3.7 ohm a side
   * - Replica ratio, standard deviation
     - 1.36 to 1.56%
     - 1.45 to 1.67%
     - 1.36 to 1.56%
     - 1.45 to 1.67%

The two-row arrangement holds its 56 devices a row in one line, so its bus is
the longest and reaches the 16 pH budget. The four-row arrangement with 24
units meets the bus budget but leaves about 45 fF for the wiring of each
collector at slow_cold, which the first drawing exceeded 2.6 times. The
four-row arrangement with 21 units meets both budgets with margin and is
drawn. Its replica spread reaches 1.67% at the largest d, against the plan's
1.6%. The trim budget carries it (section 5 of the datasheet), because the
worst trimmed error of the first array was 3.06% against 6%.

4.2 Drawn array
---------------

The block is 219.0 by 33.8 um, of which the array takes 182.5 um. Its 28
columns stand at a pitch of 6.51 um, one pair cell a column. The kit's deck
checks the buried-layer spacing (NBL.b, NBL.c) only on drawn or
NWell-derived nBuLay, which the fixed npn13G2 cell has neither of, so Act.b
(0.21 um between the cells' Activ) sets the pitch. A replica column's
collector then stands 1.8 um from its output neighbour's, which the deck
does not check. The replica takes columns 1, 5, 9, 13, 18, 22 and 26. Seven
of 28 columns cannot be placed symmetrically, so the replica's centroid lies
0.62 um (0.095 of a pitch) from the output's, which under a linear gradient
is a ratio error of under 0.01%.

Each column holds, from the top edge that faces pa_onet, the dummy xkp, the
active xqp, a middle band, the active xqn and the dummy xkn. The lower half
of a column is the point reflection of the upper half, and alternate columns
are mirrored. Each dummy is turned so that its collector bar faces its
active's, a Metal1 link joins the two bars, and one via stack rises between
the devices into the bus, so each collector has 21 connections rather than
42. The table below lists the parts of a column from the top edge down
(y = 0 on the centre line between the collector buses).

.. list-table:: pa_out floorplan, one column
   :header-rows: 1

   * - Part
     - Layer and place
     - Net
   * - Collector bus
     - TopMetal2, 9.64 um wide, y = 7.28 to 16.92, over xkp and the
       collector half of xqp
     - col_p
   * - Dummy
     - npn13G2 at y = 13.59, collector bar down, its base and emitter joined
       and taken down a 0.2 um Metal2 lane beside the column to the base_n
       bus
     - col_p, base_n
   * - Collector stack
     - Metal1 link 0.2 um wide between the two collector bars, and at
       y = 9.81 a stack with two vias at each of Via1 to Via4, one TopVia1
       and one TopVia2 into the bus
     - col_p
   * - Active
     - npn13G2 at y = 6.03, base towards the middle band; in output columns
       its base lane runs on up to the stack, beside the dummy's lane
     - col_p, base_p
   * - vee strap, upper
     - TopMetal1, 2.30 um wide, y = 2.48 to 4.78, over rep_b (Metal5)
     - vee
   * - Base buses
     - Metal4, 1.0 um wide, at y = 1.65 (base_p) and -1.65 (base_n), each on
       its own collector's side
     - base_p, base_n
   * - Ballast and emitter join
     - rppd w = 4 um l = 0.5 um at the column's centre, the two actives'
       emitters joined on Metal2 across it
     - e
   * - vee_rep strap
     - TopMetal1, 1.64 um wide, y = -0.82 to 0.82
     - vee_rep
   * - vee strap, lower, and the lower half
     - the reflection of the upper half, with rep (Metal3) under the strap
     - vee, col_n
   * - Ends
     - ptap1 substrate ties at both ends, the replica switch, pull-down and
       rep_on inverter at the left end
     - gnd

The straps stand 2.5 um back from the collector buses, because each um of
setback takes about 1.3 fF of bus fringe off each collector, and they keep
the replica's strap 2.80 times the output's resistance so that both drop
about 1 mV. The layout script prints the geometry that the estimates below
use.

The wiring couples each collector to both bases. Coupling to the other
side's base adds to the dummies' neutralization and does not follow the HBT
corner, so the first version of this floorplan, with each base bus on the
other collector's side and each dummy's emitter metal facing its own
collector, was over-neutralized (doc/failures.rst, note 26). Of its 8.7 fF
from a collector to the other base, 5.9 fF came from the dummies' emitter
metal, 3 fF of it inside the kit's npn13G2 cell, and 0.65 fF from the base
bus. The buses now lie on their own collectors' sides, the dummies are
mirrored, and the own base's lane runs beside the dummy's, which leaves
6.2 fF to the other base against 1.8 fF to its own.

4.3 Extracted capacitance
-------------------------

The table below gives the capacitance that Magic extracts on each port net
at tt, summed over every wiring capacitor that touches it
(``signoff extract signoff/pa_out.toml pa_out``, build/extracted/pa_out.spice,
revision 72ec882). The first drawing's collectors carried 118 fF each.

.. list-table:: pa_out extracted wiring capacitance, tt
   :header-rows: 1

   * - Net
     - Total (fF)
     - To gnd (fF)
     - Couplings (fF)
   * - col_p / col_n
     - 54.2 / 54.0
     - 34.3 / 34.4
     - other base 6.2, own base 1.8, other collector under 0.1
   * - base_p / base_n
     - 97.5 / 97.3
     - 41.9 / 40.8
     - other base 6.4, collectors 8.0
   * - vee
     - 158.8
     - 42.6
     - vee_rep, emitters and rep_b
   * - vee_rep
     - 63.9
     - 7.8
     - vee

Each collector's 54 fF is its 21 stacks with their links and the bus. Of
each device connection about 0.28 fF lies inside the kit's npn13G2 cell and
most of the rest in the TopMetal1 pad that TopVia2 needs. A third via at
each level of the stacks added 3 fF a collector. Fewer connections a
collector, such as Nx = 2 devices at half the count, would free about 15 fF.

4.4 Bus, strap and via estimates
--------------------------------

Extraction gives capacitance only, so the inductance and resistance of the
drawn array are estimated from its geometry and lumped at the block's ports
in ip/henspan.sp. The table below lists them. The base feed runs from the
base buses to the array's bottom edge, where pa_ist's secondary meets it.
Via resistance is the kit's (9 ohm per Via1 to Via4, 2.2 ohm per TopVia1 and
1.1 ohm per TopVia2), and the devices of one net are taken in parallel. Metal4
is 88 mohm/sq and TopMetal1 18 mohm/sq.

.. list-table:: pa_out bus, strap and via estimates, drawn geometry
   :header-rows: 1

   * - Part
     - Geometry
     - Estimate
   * - Collector bus
     - TopMetal2 9.64 um wide, D = 24.2 um, 0.86 pH/um; 16.9 um feed plus
       182.5/12 um
     - 27.6 pH loop, 13.8 pH a side
   * - Collector vias
     - one stack a pair, two vias at each of Via1 to Via4 (18 ohm), TopVia1
       and TopVia2 (3.3 ohm) and the Metal1 link (1.5 ohm), 21 in parallel
     - 1.1 ohm a side
   * - Base bus and feed
     - Metal4 1.0 um wide, D = 3.3 um, 0.92 pH/um; 182.5/12 um of bus plus
       16.9 um of feed
     - 29.4 pH loop, 14.7 pH a side
   * - Base resistance
     - bus 16.1 ohm end to end over 12, feed 1.5 ohm, vias about 15 ohm a
       device over 21
     - 3.5 ohm a side
   * - vee strap and ballast vias
     - TopMetal1 2 x 2.30 um, 714 mohm end to end over 12; 5 ohm of vias a
       pair over 21
     - 0.30 ohm
   * - vee_rep strap and ballast vias
     - TopMetal1 1.64 um, 2003 mohm end to end over 12; 5 ohm of vias a pair
       over 7
     - 0.88 ohm
   * - Neutralization loop
     - each dummy's base lane runs about 12 um to the opposite base bus
       inside its column, about 1 pH/um with its return
     - about 12 pH with 3 fF of Cbc, resonant near 800 GHz, not lumped

The via resistance in the ballast paths is 5 ohm on each 50 ohm pair
ballast, equal for the output and the replica and matched by pa_bias's
reference units (section 2), so it is left out of the benches like the
reference's. The collector vias are the costly part: at slow_hot the pa
bench gave 9.62% of peak PAE with none, 8.28% with 0.85 ohm (three vias a
level) and 7.93% with the drawn 1.1 ohm, and 6.44% with single vias
(1.95 ohm). The series resistance meets the collector's series real part of
about 7 ohm, so each ohm costs about 1.5 points of PAE there.

4.5 Collector capacitance row
-----------------------------

The block's row is the capacitance that each collector presents at 52 GHz,
with the bases AC-grounded and biased from VB_OUT at 0.86 V, the collectors
at VCC and the replica off (benches/out_alone.sp, imag(Y)/omega). It is held
at the slow-HBT, fast-passive crossing too, where the top band edge binds.
The table below gives it on the merged extracted netlist from ``signoff run
signoff/pa_out.toml`` and on the schematic from ``signoff sim
signoff/pa_out.toml out_alone --schematic`` (revision 72ec882).

.. list-table:: Collector capacitance at 52 GHz, at most 200 fF
   :header-rows: 1

   * - Corner
     - Extracted (fF)
     - Schematic (fF)
   * - tt
     - 180.1
     - 126.9
   * - slow_cold
     - 190.6
     - 137.1
   * - fast_hot
     - 170.9
     - 117.9
   * - slow_hbt_fast_passives
     - 198.5
     - 145.3

The first drawing gave 251 to 274 fF. The crossing leaves 1.5 fF of margin,
which sets the collector stacks at two vias a level.

5. Extraction
=============

Magic extracts every finger as a device, which makes the benches that hold
the whole circuit far slower. ``make merged`` extracts each block with
``signoff extract`` and merges fingers in parallel (same model, length and
nets) into one device with the summed width, finger count and junction
areas, and drops dummies whose terminals are all on one net
(layout/merge_fingers.py). Every capacitor is kept. Every configuration
simulates these netlists through its ``extracted`` key. The table below gives
the device counts and the wiring capacitance that Magic extracts.

.. list-table:: Extracted netlists
   :header-rows: 1

   * - Block
     - Schematic instances
     - Extracted fingers
     - Devices after merging
     - Wiring capacitance
   * - pa_bias
     - 24
     - 434 MOS (2 dummies), 9 npn13G2, 9 rppd
     - 6 MOS, 9 npn13G2, 9 rppd
     - 545 fF
   * - pa_dac
     - 40
     - 3,398 MOS (848 dummies), 4 npn13G2, 4 rppd
     - 32 MOS, 4 npn13G2, 4 rppd
     - 5,169 fF
   * - pa_out
     - 144
     - 43 MOS, 112 npn13G2, 28 rppd
     - 4 MOS, 112 npn13G2, 28 rppd
     - 606 fF

The extracted netlist is flat. Its 112 npn13G2 are numbered (X71 to X182
in pa_out) and the cells' inner nets are named after the emitters
(``emitter``, ``emitter_``, and so on), because the pair cells are
interchangeable and LVS matches them in no fixed order. A probe through the
schematic's hierarchy, such as @q.xdut.xout.xr00.xqp.qnpn13g2[ic], does not
resolve on it. The trim bench reads the replica's and the output's emitter currents in
the strap resistors of ip/henspan.sp instead. layout/merge_fingers.py names
the joined emitter of one output cell xu00_e (the node of the first active p
unit, which must also reach an active n unit), so that the pa bench reads the
output pair's Vce there.

6. Figures on the extracted netlists
====================================

The table below sets the figures of the merged extracted netlists of
pa_bias and pa_dac, with pa_out and the other blocks as schematics, beside
the schematic's. It was made on the revision that first drew pa_bias and
pa_dac, before pa_out was drawn and the networks changed, and shows what
their extraction alone moves. The extracted figures come from ``signoff sim
signoff/henspan.toml BENCH --corner CORNER`` on that revision (trim at tt with
``--samples 20``, otherwise nominal). The schematic figures at slow_cold come
and the trim samples at tt come from the same command with ``--schematic``,
the others from the last CI run recorded in the datasheet.

.. list-table:: Extracted against schematic
   :header-rows: 1

   * - Figure
     - Extracted
     - Schematic
   * - Whole-circuit gain at 52 GHz, tt / slow_cold (dB)
     - 17.35 / 15.82
     - 17.35 / 15.82
   * - S21 at 42 / 52 / 62 GHz, tt (dB)
     - 17.00 / 17.69 / 16.57
     - 17.0 / 17.7 / 16.6
   * - S21 at 42 / 52 / 62 GHz, slow_cold (dB)
     - 16.69 / 16.07 / 14.61
     - 16.7 / 16.1 / 14.6
   * - Peak less lowest S21, tt / slow_cold (dB)
     - 1.40 / 2.30
     - 1.40 / 2.30
   * - Least K, tt / slow_cold; greatest abs(Delta)
     - 133 / 109; 0.988
     - 133 / 109; 0.988
   * - Code found, tt / slow_cold
     - 13 / 17
     - 13 / 17
   * - Trimmed Iq error, tt nominal / worst of 20 samples (%)
     - 0.087 / 3.26 (sample 17)
     - 0.09 / 3.62 (sample 14)
   * - Iq before trim at mid code, tt, 20 samples (mA)
     - 18.22 to 19.74
     - 18.36 to 19.77
   * - Trimmed Iq error, slow_cold nominal (%)
     - 0.141
     - 0.141
   * - Iq before trim at mid code, slow_cold nominal (mA)
     - 17.61
     - 17.65
   * - Quiescent power after trim, tt (mW)
     - 38.76
     - 38.8
   * - Saturated output power, slow_cold (dBm)
     - 11.49
     - 11.5
   * - Peak PAE, slow_cold (%)
     - 15.74
     - 15.7

The blocks' own rows are met on the extracted netlists at tt, slow_cold and
fast_hot: VB_OUT is 0.72 to 0.88 ohm at 10 GHz with the 20 pF bypass (at most
20 ohm, ``signoff run signoff/pa_bias.toml``), and the DAC's greatest DNL over
all 32 codes is 0.103 LSB, the worst of 20 mismatch samples at tt (at most
0.2 LSB, ``signoff sim signoff/pa_dac.toml dac_alone --corner tt --samples
20``).

7. Run time
===========

The table below gives the wall time of one run at slow_cold on a shared
machine, one ngspice thread a run.

.. list-table:: Run time at slow_cold
   :header-rows: 1

   * - Bench
     - Schematic
     - Extracted, every finger
     - Extracted, merged
   * - trim (nominal)
     - 59 s
     - not finished after 5 min (bench limit)
     - 78 s
   * - pa
     - 7 to 9 min (CI record)
     - not finished after 25 min (bench limit), still in its search
     - 12.9 min

8. Planted fault
================

tests/faults/dac_switch_on_dump.patch runs the drain lane of bit 3's output
switch to the dump bus. Built with ``make layout``, it is caught by LVS in
``signoff run signoff/pa_dac.toml``.
