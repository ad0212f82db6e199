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
     - XQR1 to XQR8 with their rppd ballasts, 8 um apart, and XQD with its
       4 um ballast at the end
     - separate instances side by side, so their area draws average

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

The block is 395 by 124 um. The 32 pair cells stand in two rows of 16 at a
22 um pitch, with an 8 um spacer between the eighth and ninth columns, so
each row is 360 um long. The top row is the bottom row mirrored about the
centre line of the collector channel between them. The replica cells take
columns 1, 5, 9 and 13 of the bottom row and 2, 6, 10 and 14 of the top row,
which is point-symmetric about the centre of the array. The replica switch,
its pull-down and the rep_on inverter stand at the left end, beside the rep
and rep_on labels.

Each cell holds its two actives in a row next to the channel, xqp's column
on the left and xqn's on the right (8.5 um apart, the NBL.c distance between
collectors on different nets), and each column's dummy 7.6 um below its
active: xkp under xqp and xkn under xqn, so each dummy's collector joins its
active's collector within the cell. The two base buses run on Metal5 across
the gap between the actives and the dummies, where every base terminal of
the cell lies within 7 um of its bus. The 18.26 um MIM and the two rppd
ballasts sit below the dummies, with the MIM's top edge 5 um below the lower
base bus. The table below lists the parts of the bottom row from the channel
outwards (y = 0 at the actives).

.. list-table:: pa_out floorplan, bottom row
   :header-rows: 1

   * - Part
     - Layer and place
     - Net
   * - Far collector bus
     - TopMetal2, 10 um wide, y = 19 to 29
     - col_n (the top row's near bus)
   * - Replica collector line
     - Metal2, 1 um wide, y = 15, Metal4 over the spacer
     - rep
   * - Near collector bus
     - TopMetal2, 10 um wide, y = 1 to 11
     - col_p
   * - Actives and collector stacks
     - npn13G2 at y = 0, a stack to TopMetal2 on the near collector, a
       1 um Metal3 stub across the channel from the far one
     - col_p, col_n
   * - Base buses
     - Metal5, 0.5 um wide, centres 4.5 um apart, y = -2.2 and -6.7
     - base_p, base_n
   * - Dummies
     - npn13G2 at y = -7.6
     -
   * - Ballasts, MIM
     - rppd at y = -22.9, MIM from y = -30.3 to -12, reached by TopMetal1
       and Metal5 tabs at the cell's edges
     -
   * - Emitter strap
     - TopMetal2, 14 um wide, y = -34.3 to -20.3, over the MIMs
     - vee
   * - Replica base line
     - Metal3, 0.6 um wide, y = -39.6
     - rep_b
   * - Replica emitter strap
     - TopMetal2, 5 um wide, y = -44.3 to -39.3
     - vee_rep
   * - Substrate tie
     - ptap1 along the row, y = -46.3
     - gnd

The base taps are short because each column's two bases go to different
buses. In xqp's column the active's base drops through a via stack onto the
base_p bus just below it, and the dummy's base (tied to its emitter on
Metal2) rises onto the base_n bus just above it. In xqn's column the active's
base runs down a 0.3 um Metal1 line beside the column to the base_n bus, and
the dummy's base climbs a Metal2 line to the base_p bus. The buses cross the
emitter lines only at right angles, and no base line runs under a TopMetal2
strap or collector bus. The replica cells' bases still run on Metal1 to the
rep_b line in the outer strip, crossing the base buses on Metal1.

Every bus is fed at the array's centre, where its port is labelled. In the
spacer, two Metal2 links 0.6 um wide and 4 um apart join the top row's base
buses to the bottom row's across the channel. The two rows' vee and
vee_rep straps are labelled on each row and meet nowhere inside the block:
the macro's ground plane joins them (joined in signoff/pa_out.toml), because
a 2 um link across the spacer would have dropped 7.8 mV on vee against
3.2 mV on vee_rep and upset the replica ratio. The straps keep the planned ratio of widths, 28 um for vee and 10 um
for vee_rep in all. The collector buses are 8 um apart and the straps 5 um
from their neighbours, because TopMetal2 lines wider than 5 um that run side
by side for more than 50 um need 5 um (TM2.bR).

The table below gives the capacitance that Magic extracts on each port net
at tt, summed over every wiring capacitor that touches it
(``signoff extract signoff/pa_out.toml pa_out``, build/extracted/pa_out.spice).
The base buses' targets are 80 fF a net with at most 10 fF between the two,
and the collectors' 60 fF a net with at most 5 fF between the two.

.. list-table:: pa_out extracted wiring capacitance, tt
   :header-rows: 1

   * - Net
     - Extracted, total (fF)
     - Of which to gnd (fF)
     - Largest coupling (fF)
   * - col_p / col_n
     - 117.8 / 119.1
     - 84.6 / 83.7
     - emitters 10.5, other collector 6.1
   * - base_p / base_n
     - 94.4 / 88.9
     - 52.9 / 48.2
     - other base 13.6, emitters 12.4 / 16.6, collectors 13.1 / 8.0
   * - vee
     - 301.2
     - 106.7
     - emitters 153.9
   * - vee_rep
     - 146.6
     - 86.6
     - vee 34.0

The first drawing, with stacked Metal3 and Metal4 base buses 1.5 um wide and
1.5 um apart in the outer strip, gave 380 and 404 fF on the bases, of which
90 fF lay between them. About 40 fF of each base's remaining 90 fF is the
fringe of its two 349 um Metal5 buses to the substrate, which only a shorter
bus would cut. The rest is the 48 taps of each base with their via stacks,
the spacer links and the couplings in the table. Buses 1 um wide, which halve
the bus resistance below, raised the bases to 101.8 and 95.5 fF.

The collectors are drawn as in the first pass, so about 85 fF of each is
still capacitance to the substrate: the two 360 um TopMetal2 buses (about
25 fF, most of it at their edges) and the 48 device connections of each
collector, which are the 24 dummy collector lanes (about 19 fF), the 12
Metal3 stubs across the channel (about 22 fF) and the stacks. Dummy lanes of
0.3 um Metal2 saved 2 fF a collector but added 2 fF between col_n and
base_p, and were not kept.

The table below gives the estimates of bus inductance and strap resistance
for the drawn geometry, by the method in ip/henspan.sp: a coupled pair has
a loop inductance of (mu0/pi) ln(D/g) a unit length with g = 0.2235 (w + t),
and a bus fed at its centre and tapped evenly acts as l/12 of line. The
collector feed is the distance from the channel's centre line to the
array's edge, as in ip/henspan.sp. The near row's bases are fed at their
ports and the far row's through the spacer links (34.4 um for base_p,
43.4 um for base_n, 38.9 um taken for the pair). Metal5 is 0.49 um thick at
88 mohm/sq, TopMetal2 3 um thick at 11 mohm/sq, TopMetal1 18 mohm/sq.

.. list-table:: pa_out bus and strap estimates, drawn geometry
   :header-rows: 1

   * - Part
     - Geometry
     - Line
     - Estimate
   * - Collector
     - TopMetal2 10 um wide, D = 18 um, 0.73 pH/um
     - 61.8 um feed + 360/12 um = 91.8 um
     - 67 pH loop, 33.5 pH a side
   * - Base, near row
     - Metal5 0.5 um wide, D = 4.5 um, 1.21 pH/um
     - 349/12 um = 29.1 um
     - 35 pH loop
   * - Base, far row
     - as near row, plus Metal2 links 0.6 um wide, D = 4 um, 1.12 pH/um
     - 29.1 um + 38.9 um
     - 79 pH loop
   * - Base, rows in parallel
     -
     -
     - 24 pH loop, 12 pH a side
   * - Base resistance
     - Metal5 bus 698 squares a row, links 65 squares
     - near 5.1 ohm, far 10.8 ohm
     - 3.5 ohm a side
   * - vee strap
     - TopMetal2 14 um wide, 25.7 squares a row
     - 283 mohm a row, /12, two rows
     - 11.8 mohm
   * - vee_rep strap
     - TopMetal2 5 um wide, 72 squares a row
     - 792 mohm a row, /12, two rows
     - 33 mohm

The narrow base buses that save the capacitance cost inductance and
resistance. The estimates in ip/henspan.sp (16 pH a side on the collectors,
7.5 pH a side on the bases) were made for a 44 um tall array.

The block's row is the capacitance that each collector presents at 52 GHz,
with the bases AC-grounded and biased from VB_OUT at 0.86 V, the collectors
at VCC and the replica off (benches/out_alone.sp, imag(Y)/omega). It is
missed. The table below gives it on the merged extracted netlist from
``signoff run signoff/pa_out.toml`` and on the schematic without wire loads
from ``signoff sim signoff/pa_out.toml out_alone --schematic``.

.. list-table:: Collector capacitance at 52 GHz, at most 200 fF
   :header-rows: 1

   * - Corner
     - Extracted (fF)
     - Schematic (fF)
   * - tt
     - 262.2
     - 145.0
   * - slow_cold
     - 274.4
     - 156.7
   * - fast_hot
     - 251.4
     - 134.7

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
     - 228
     - 43 MOS, 128 npn13G2, 64 rppd, 32 cap_cmim
     - 4 MOS, 128 npn13G2, 64 rppd, 32 cap_cmim
     - 1,548 fF

The extracted netlist is flat. Its 128 npn13G2 are numbered (X139 to X266
in pa_out) and the cells' inner nets are named after the emitters
(emitter, emitter_, and so on), because the pair cells are interchangeable
and LVS matches them in no fixed order. A probe through the schematic's
hierarchy, such as @q.xdut.xout.xr00.xqp.qnpn13g2[ic], does not resolve on
it. The trim bench reads the replica's and the output's emitter currents in
the strap resistors of ip/henspan.sp instead. layout/merge_fingers.py names
the emitters of one output cell xu00_ep and xu00_en (the first active p unit
and the unit whose bypass joins it), so that the pa bench reads the output
pair's Vce there as it does on the schematic.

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
