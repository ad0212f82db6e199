=========================
henspan design review
=========================

1. Findings
===========

The plan was reviewed before design work by reviewers who had no part in it
and were given only the requirements and the plan. Each finding below carries
the case that failed, its severity, the fix taken into the plan and the test
or run that covers it. A result is given where that run has been made, with the
run named.

.. list-table:: Review findings
   :header-rows: 1
   :widths: 4 30 6 30 30

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covering test or run, result
   * - R1
     - One npn13G2 instance draws its own 10% area factor, so a replica of two
       to four units against 36 to 72 output units spreads 5 to 7% (sigma)
       and the worst of twenty samples misses 6%.
     - high
     - I_TRIM of 3.6 to 6 mA (N = 3, 16 replica units against 48), the
       replica built of the output's own units with the same RF-bypassed
       ballast, on only while a search runs.
     - trim bench, twenty samples at five corners, row iq_trimmed; each sample
       prints its open-loop replica ratio error. Met on the schematic: the worst of 100 samples is 4.22% (fast_hot sample 14). Each sample now prints its open-loop ratio error (trim.rep_ratio_err_pct), read in a second ngspice run of the same sample. Over twenty samples at slow_cold and fast_hot (make trim-iref, schematic) it spans -2.9% to +3.2% with a standard deviation of 1.5 to 1.6%, above the plan's 1%; the worst trimmed error there is -3.90% (fast_hot, IREF 52.5 uA, sample 14, whose ratio error is +3.1%). The five-corner run of this bench has not been made on this revision.
   * - R2
     - At 1.1 V the supply feed, winding resistance and ballast leave about
       0.55 V of swing a side, so 100 ohm between the collectors gives only
       6.3 to 7.6 dBm.
     - high
     - About 55 ohm between the collectors; windings with their DC resistance
       in series and their loss in parallel; 0.2 ohm and 100 pH supply feeds
       in every bench.
     - pa bench at slow_cold and slow_hot, row psat, with the least collector
       voltage of the output pair at saturation printed. psat is met at 11.5 dBm (slow_cold) and 10.6 dBm (slow_hot). The least Vce at the top step is 0.21 and 0.26 V there (0.18 to 0.26 V over the five corners), under 0.4 V, and is listed in signoff/pending (budget_vce_least).
   * - R3
     - At 100 ohm the output network absorbs only about 95 fF a collector
       against about 176 fF of array, which droops the top band edge by 5 dB.
     - high
     - 55 ohm load allowing about 200 fF a collector, d near 2.4 and
       m/(d - m) near 1.2, and a collector capacitance budget for pa_out.
     - Design bench benches/design/pa_onet_eff.sp (Re Zin and passive
       efficiency at 42, 52 and 62 GHz); sp rows at every corner. The collectors see 46 to 50 ohm with 49 to 57 ohm in parallel at 52 GHz, with 161 fF a collector. Passive efficiency is 76 to 78%, 76 to 77% and 71 to 73% at 42, 52 and 62 GHz over the five corners. The sp rows are met at every corner, the least S21 being 11.6 dB at 62 GHz, slow_hot.
   * - R4
     - A search that clears the bit under test ends on the largest code
       below target, so the error spans a whole LSB, and the multiplying DAC
       pins at code 31 for a circuit 18% low with a host reference 10% low.
     - high
     - Half an LSB of offset during the search, comparator offset 0.25%,
       mid code at 1.05 x 18 mA, host reference within 5%, untrimmed spread
       within -15% and +25%. A 6-bit DAC is not taken because the
       specification fixes 5 bits and 30%.
     - trim bench prints each sample's code and untrimmed factor. The reruns
       with IREF at 47.5 and 52.5 uA at slow_cold and fast_hot (make
       trim-iref, twenty samples each, schematic) find codes 6 to 21, so the
       search never pins, and the worst trimmed error is -3.90%
       (doc/design_benches.rst, section 8). The model bench scales the
       DAC measured at each corner by an untrimmed factor from 0.6 to 1.5 and
       runs the search on it: without random error a die trims within 6%
       from a factor of 0.65 to 0.76 up to 1.36 to 1.55, and within 1.8%
       over the budgeted -15% to +25% (signoff run, five corners).
   * - R5
     - With FUSE_VALID high and no TSTART after power-up, DONE stays low, so a
       replica enabled by not-DONE would be on with ITRIM open and would pull
       about 7 mA out of Iq.
     - high
     - The replica and comparator are on only while a search runs and are
       held off by FUSE_VALID; every bench measures in mission mode with the
       found code on FUSE.
     - whole, sp, pa and trim all measure with FUSE_VALID high; the logic
       bench checks that FUSE_VALID turns trim_on off at once, also in the
       middle of a search. All four measure in mission mode; the logic bench passes.
   * - R6
     - Neither an HBT nor an NMOS follower can make VB_OUT at 1.1 V, a 1 mA
       diode reference is about 71 ohm, and the base current reverses under
       drive at fast_hot.
     - medium
     - VB_OUT is the node of a diode-connected reference of about 3 mA built
       of the output's units, near 20 ohm at every code; no feedback
       amplifier is used.
     - Design bench benches/design/bias_zout.sp (VB_OUT impedance from DC to
       10 GHz at codes 0 and 31). Missed at DC: 22 to 34 ohm at codes 0 and 31, because the plan left out the units' emitter resistance; under 1 ohm above 300 MHz. Listed in signoff/pending (budget_vb_out_impedance). The base current stays positive under drive at every corner (911 uA at fast_hot at the top step), so VB_OUT only sources it.
   * - R7
     - The model must rerun its own transistor Psat and every fault reruns its
       row at five corners, so CI overran its aim.
     - medium
     - A runs-by-minutes budget, one search transient ahead of each RF part,
       six to eight power steps, minutes set on every bench.
     - The run time of the first whole CI run and each bench's CPU time are
       recorded in section 3.
   * - R8
     - signoff skips its sign guard for figures in dB, so a signed
       model.psat_err_db of -2 would pass.
     - medium
     - The model prints the magnitude of the difference.
     - tests/test_model.py feeds a model Psat 2 dB under and 2 dB over the
       transistors' and expects 2 both times; the model bench prints
       psat_err_db so.
   * - S1
     - In common mode the neutralization capacitors add to the base-collector
       capacitance, and the bases and collectors see the series inductors and
       the supply and leakage inductance. The balun passes almost no common
       mode, so the differential K and Delta can pass while the output pair
       oscillates, and the printed common-mode K is high only because its
       S21 is near zero.
     - high
     - A kicked transient in mission mode, with current pulses in common and
       differential mode at the output and driver bases, whose ringing must
       decay, as a row of the project's own at every corner.
     - stab bench, row stability_decay of signoff/henspan.toml. The bench kicks one base of each pair, then VCC (the centre taps of the interstage and of the output network) and VB_OUT with slow kicks watched in 1 ns windows, which resolve loops down to 1 GHz. Met at every corner on the extracted core (signoff run), worst 0.0075 at fast_cold; the slow windows' worst is 0.0021 at fast_hot. A first run with the dummy neutralization found a 46 GHz common-mode ring at fast_cold (0.954), mended by 3.3 ohm in the interstage's secondary centre tap (doc/failures.rst note 21). The common-mode K printed by the sp bench is above 2,000 at every corner and gates nothing.
   * - S2
     - The half-LSB search offset had no owner: if no block adds it the
       quantization error runs from -2.7% to 0, and if two blocks add it the
       total reaches +6.7%. A DNL of 0.5 LSB widens a step to 1.5 LSB.
     - high
     - pa_dac alone subtracts half an LSB while trim_on is high, and pa_cmp
       compares with I_TRIM itself. DNL is held to 0.2 LSB, which adds
       0.55% (0.2 of the 2.77% LSB at the largest untrimmed factor) to the
       trim budget, for 5.9% in all.
     - Design bench benches/design/dac_codes.sp (every code, DNL and the
       half-LSB step); trim bench, row iq_trimmed. pa_dac holds one half-LSB cell that is on only while trim_on is low. The nominal DNL is 0.023 LSB or less and the half-LSB step 0.500 LSB at every corner; with 0.2 LSB of DNL the budget is 5.9%. iq_trimmed is met.

2. Review of the first build
============================

The built circuit was reviewed as netlists and waveforms, and four crossings
of the specification's ranges were run with the project's own benches
(schematic). The table below gives each finding with its fix and the run
that covers it.

.. list-table:: Findings on the first build
   :header-rows: 1
   :widths: 4 30 6 30 30

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covering test or run, result
   * - B1
     - ff MOS, bcs HBT, wcs res and cap, 1.3 V, 0 C: K = -1.93 at 85 GHz
       with abs(S22) = 1.07 and 7.94 dB of flatness. The MIM neutralization
       follows the cap corner and Cbc the HBT corner.
     - high
     - Scaling the output pair's MIM by 1/1.26 restored K to 45, which
       confirmed the cause. Both pairs are now neutralized by dummy npn13G2
       units with their emitter on their base, one a unit, whose junction
       tracks the biased unit's feedback capacitance within 1% at every
       corner (doc/failures.rst note 17).
     - sp and stab at the crossing fast_hbt_slow_passives, rows of
       signoff/crossings.toml. K is 365, flatness 1.61 dB (schematic,
       signoff sim).
   * - B2
     - ss MOS, wcs HBT, bcs res and cap, 1.1 V, 85 C: S21 at 62 GHz is
       10.03 dB and flatness 4.24 dB.
     - high
     - The tracking neutralization, and broader networks (R1, L3 with 300
       ohm across it, C3), note 18.
     - sp at slow_hbt_fast_passives: S21 at 62 GHz 12.37 dB, flatness
       2.69 dB (schematic, signoff sim).
   * - B3
     - A 64-unit array with a 1 pF MIM a unit spreads over 200 um or more,
       and Magic extracts no inductance.
     - high
     - Pair cells with a 0.5 pF bypass between the two emitters (a quarter of
       the MIM area), a planned array of 352 by 44 um, and an estimate of
       16 pH a side at the collectors and 7.5 pH at the bases, lumped at
       pa_out's boundary in ip/henspan.sp, taken into the windings of the
       networks (note 19).
     - With the planned estimate every sp row held at the five corners and
       four crossings on the schematic (least S21 12.37 dB, worst flatness
       2.69 dB). The drawn array came out 124 um tall, with 33.5 pH a side
       at the collectors and 89 to 118 fF of wiring on each base and
       collector, and on its extracted netlist S21 at 62 GHz is -0.54 dB at
       slow_hot after three attempts (note 22). Listed in signoff/pending
       (pa_out_floorplan and the rows it misses).
   * - B4
     - 42.5 fF across a 200 um crossing with 20 to 50 pH in series
       resonates inside the K sweep.
     - high
     - The neutralization is one dummy in each pair cell, between that
       cell's collector and the opposite base, so each loop is local.
     - sp and stab at fast_hbt_slow_passives (above). In the drawn array
       each dummy sits 7.6 um below its own active, inside the cell
       (doc/layout.rst section 4), so the loop spans a few um. On the
       extracted core K is 287 and the kicked ringing 0.0033 there.
   * - B5
     - Extracted finger by finger, pa_dac holds about 2,550 fingers and
       could multiply the trim and pa run times.
     - high
     - The extracted netlists of pa_bias and pa_dac have their parallel
       fingers merged (layout/merge_fingers.py, make merged): 3,398 MOS
       fingers of pa_dac become 32 devices. pa_out extracts as 128 npn13G2,
       64 rppd, 32 cap_cmim and 43 MOS fingers (4 after merging). The pa
       bench's mission phase carries the logic's pin buffers rather than its
       74 cells at transistor level, which took four fifths of its run.
     - Trim at slow_cold took 78 s on the merged netlist and did not finish
       in 5 minutes on the raw one. With all three blocks extracted, a trim
       sample takes at most 58 s and a pa run at most 4.5 minutes (section
       3).
   * - B6
     - 6 mA of replica current through a ground return shared with the
       array moves Iq by about 1.8%.
     - medium
     - The replica cells return on a strap of their own (port vee_rep),
       which meets the output cells' strap (port vee) only at the ground
       pin. Both straps and 5 mohm of shared pin metal are estimated in
       ip/henspan.sp, so every bench carries them, the trim bench too. The
       replica's strap is a third as wide, so both drop 0.24 mV.
     - Trim bench at fast_cold, twenty samples (signoff sim, schematic
       pa_out): worst trimmed error 3.16%, Iq at mid code equal in both
       runs within 0.0102%.
   * - B7
     - The replica ratio can't be read during the search.
     - medium
     - A second run of the same sample holds ITRIM at the output's
       collector voltage (benches/trim_ratio.sp), checked by equal Iq at
       mid code within 0.1%.
     - Trim bench, rep_ratio_err_pct and iq_mid_diff_pct. The two runs
       agree within 0.007 to 0.024% (make trim-iref).
   * - B8
     - A crossings configuration could judge a netlist that no longer
       exists.
     - medium
     - signoff/henspan.cells.toml holds the cells, layout keys, spice
       options and the sp and stab benches, and both configurations include
       it. The bus estimate is in ip/henspan.sp, which every bench includes.
     - signoff run on both configurations in CI.
   * - B9
     - AM-PM was read at the power step nearest 1 dB compression.
     - medium
     - AM-PM is interpolated between the same two steps as P1dB.
     - tests/test_power.py, with a case whose nearest step is the first.
   * - B10
     - HICUM's NaN message; stab kicks at the bases only with 0.4 ns
       windows; P1dB 10.7 dB under Psat; abs(Delta) at 1 GHz.
     - low
     - The message comes from the solver's path to the operating point of
       the VBIC model with self-heating, and the point is sound (note 10).
       The stab bench kicks VCC and VB_OUT too, in 1 ns windows. The output
       stage compresses first, because its bypassed ballast self-biases
       (doc/design_benches.rst): at the macro's 1 dB compression at 52 GHz
       the model puts 0.77 to 1.61 dB of it in the output stage and 0.19 to
       0.38 dB in the driver (model bench, five corners). The datasheet
       states where abs(Delta) peaks.
     - stab bench at five corners, worst 0.0075 (fast_cold, extracted core); rf_pa at tt.

3. Review of the drawn core
===========================

The drawn core was reviewed as layout, extracted netlists and CI logs, and
ngspice's own sp analysis was run on the sp bench's mission decks at the five
corners, where it reproduced the printed S-parameters to four digits. The
plan's budgets were then recomputed by hand. The table below gives each
finding with its fix and the run that covers it. Results name the CI run of
revision 4c93b12 (extracted pa_out, pa_bias and pa_dac, the other blocks as
schematics).

.. list-table:: Findings on the drawn core
   :header-rows: 1
   :widths: 4 30 6 30 30

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covering test or run, result
   * - C1
     - The first drawn output array presented 250 to 273 fF on each
       collector and 33.5 pH of bus, which moved the band to 33.5 to
       47.5 GHz at tt: S21 at 62 GHz was -0.54 dB at slow_hot, flatness
       11.9 to 14.9 dB, Psat 5.79 dBm and PAE 2.1% there.
     - high
     - The array is redrawn in four rows with its collector edge facing
       pa_onet and its buses over the devices (doc/layout.rst, section 4),
       and both networks are re-centred on its extraction.
     - col_cap at its four corners (signoff/pa_out.toml): 180.1, 190.6, 170.9 and 198.5 fF at tt, slow_cold, fast_hot and the crossing, against 200 fF. Every
       locked row at the five corners and every crossing row: all met, S21 at 62 GHz at least 15.52 dB (slow_hot) and 14.66 dB (slow-HBT, fast-passive crossing), flatness at most 2.44 and 2.75 dB.
   * - C2
     - pa_onet absorbed n C1 = 80.6 fF differential, 161 fF a collector,
       not the 200 fF budgeted.
     - high
     - The array and n were chosen together: the redrawn collector presents
       169 to 197 fF and pa_onet takes n = 1.6 (46 to 52 ohm between the
       collectors), with Psat, least Vce and PAE rechecked at that load.
     - pa bench at the five corners: Psat 9.77 dBm and PAE 9.13% at slow_hot, the least of the five corners, with the collector vias of the drawn stacks (1.1 ohm a side) in ip/henspan.sp.
   * - C3
     - A two-dimensional array shortens the bus, not the feed, so four rows
       of eight fed at the centre would still carry about 48 pH a side.
     - high
     - The budget is the feed plus a twelfth of the bus, the arrangements
       were ranked by it before drawing, and the collector edge faces
       pa_onet: 16.9 um of feed and 182.5 um of bus, 13.8 pH a side.
     - Estimate from the drawn GDS in doc/layout.rst (section 4.4) and in
       ip/henspan.sp; the sp rows with it: S21 at 42, 52 and 62 GHz at least 17.95, 16.35 and 15.52 dB at slow_hot.
   * - C4
     - No arrangement of 32 pair cells at 22 um can bring the base wiring to
       45 fF.
     - high
     - No fixed base budget. The interstage is re-centred on the drawn base
       load (92 to 94 fF a base of wiring) at a = 1.2, and the driver's DC
       power counts in PAE; the driver has ten pair cells.
     - pae_peak at the five corners: Psat 9.77 dBm and PAE 9.13% at slow_hot, the least of the five corners, with the collector vias of the drawn stacks (1.1 ohm a side) in ip/henspan.sp.
   * - C5
     - A bypass MIM over the devices would add 86 to 115 fF to a base bus
       under it.
     - medium
     - Dropped: each pair's emitters are joined with one ballast, so the
       array has no bypass MIM at all.
     - Extracted base capacitance in doc/layout.rst (section 4.3): 91.6 and
       93.5 fF, with no MIM in the netlist.
   * - C6
     - The run-time budget left out the crossings and the extracted pa
       runs, and trim took 70 to 112 CPU-minutes against 61.
     - medium
     - The search and trim transients run at ngspice's own trtol with KLU,
       and the trim deck's step may grow to 10 ns between tester edges,
       which halves each trim run with every figure within 0.01% of Iq.
     - CI runs in fresh clones, section 4: 4c93b12 took 15 min 48 s and 85.2 CPU-minutes on 8 cores, and 6b06b56 19 min 12 s and 115.4 CPU-minutes.
   * - C7
     - pa_dac's row dac_dnl took 20 samples with no corners key, so it ran
       at tt alone.
     - medium
     - The row names tt, slow_cold and fast_hot.
     - signoff run signoff/pa_dac.toml: SIGNOFF PASS, 60 samples, greatest abs(DNL) 0.110 LSB (fast_hot).
   * - C8
     - make touchstone ignored the exit status of signoff sim; the pa bench
       integrated with gear at 0.5 ps; ngspice has no mutual heating; the
       kit's area draw scales the dummies too; section 4.2 of the plan
       budgeted a 1% ratio spread.
     - low
     - touchstone stops on a run that failed; the pa bench integrates with
       gear at 0.25 ps, trap having stopped at fast_hot; the trim budget
       states the mutual heating and the dummies' neutralization error as
       estimates; the ratio spread is carried at its measured size.
     - pa at tt reads 0.08 dB more Psat on trap, in 55 s of mission run
       against 75 s. Model bench trim budget: replica and output within
       0.01 K of each other during the search, the array 0.24 K cooler
       (0.60% of Iq) once the replica turns off, 2.18% of Cbc of random
       neutralization error a side. Trimmed Iq error at most 4.62% over 100 samples (slow_cold).
   * - C9
     - A code found at 27 C and 1.2 V, then held, missed 6% at the supply and
       temperature ends. The datasheet named no trim condition.
     - medium
     - Datasheet sections 3 and 6 say where the window holds.
     - None, a document change.

4. Run time
===========

The redrawn core ran in fresh clones with an empty HOME on this 8-core
machine. Revision 72ec882 took 11 min 42 s and 68.8 CPU-minutes and failed:
one trim sample at slow_hot stopped with "timestep too small" on 10 ns steps,
and the series-inductor fault was no longer caught. Revision 074fde9 took
12 min 21 s and 76.0 CPU-minutes and failed: the pa bench on trap stopped at
fast_hot, and a pad capacitor entered in mm, tried as the model's fault,
stopped the model's own transient. Revision 4c93b12, with the trim and
search decks at 1 ns steps and the pa bench on gear at 0.25 ps, exited 0 in
15 min 48 s with 85.2 CPU-minutes (5,056 s user and 57 s system): crossings,
pa_bias, pa_dac and pa_out PASS, henspan OPEN on the listed fault miss. The
trim bench now takes about 15 s a run against 29 s. Revision 6b06b56, which
changed no bench or circuit, exited 0 in 19 min 12 s with 115.4 CPU-minutes
(6,867 s user and 54 s system), with the same figures, verdicts and caught
faults. That clone lay outside the checkout's folder, so signoff found no
../shared/lock there and compared no lock. ``signoff lock`` in the checkout
passed. The datasheet's tables and curves come from its run folders.
Revision a4c2ac2, which changed only documents and pending reasons since,
exited 0 in a fresh clone beside the checkout, where the lock was compared
and passed, in 17 min 41 s with 108.5 CPU-minutes (6,463 s user and 47 s
system), with the same figures and verdicts. ``make typical`` ran from a
fresh clone of 9f9a6f5 with an empty HOME and no build folder, exit 0, in
4 min 39 s with 19.6 CPU-minutes, venv and layout included.


One whole ``.ci/run`` in a fresh clone of revision 46036d8, with an empty
HOME, on this 8-core machine took 26 min 52 s and 172.1 CPU-minutes (10,258 s
user and 66 s system, the shell's time around .ci/run), against the aim of 30
minutes and the 200 CPU-minutes that keep it within 120 minutes on two
cores. ``make signoff`` runs crossings.toml and henspan.toml side by side,
because the crossings' longest run alone held seven cores idle for about
five minutes. The run before, of revision 69d23f8 with the configurations one
after the other and the same benches, took 32 min 41 s and 173.0
CPU-minutes. In the run of 46036d8 ``signoff run`` spent 771 s on the spec
check of crossings.toml and, at the same time, 1,302 s on that of
henspan.toml and 193 s on its three planted faults, then under a minute on
pa_bias, pa_dac and pa_out together.

A last run of revision e452a9e, which moved the bench commands onto one deck
runner and changed no figure, took 24 min 40 s and 161.5 CPU-minutes
(9,634 s user and 55 s system) in a fresh clone with an empty HOME, and
printed the same table of rows, the same four caught faults and the same
verdicts.

The same CI on another machine, at c3bd5e4, failed: ngspice crashed in the
trim budget's run during the fault run of onet_series_in_nh (doc/failures.rst,
note 25). After the mend, revision df7d7dc took 25 min 56 s and 172.3
CPU-minutes (10,276 s user and 61 s system) in a fresh clone with an empty
HOME on this machine, exit 0, with the same worst figure on every row, the
same four caught faults and the same verdicts as the run of 46036d8.

Revision c288c14, which changed the code of df7d7dc but none of its figures,
ran twice in fresh clones with an empty HOME on this machine. Both exited 0,
with the same worst figures, faults and verdicts, but took 33 min 34 s and
217.5 CPU-minutes, then 39 min 32 s and 262.9 CPU-minutes. That is over the
30-minute aim and over 200 CPU-minutes. The work did not grow. The trim
search, unchanged since before df7d7dc, took 5,559 s and then 6,738 s of CPU
over its 101 runs in the two. Its deck at tt took 34 s alone on this machine,
and 38 to 46 s each with eight copies at once. So the CPU time of the same
work on this 8-core virtual machine changes with the load on its host by up
to a half between runs. The same revision, c288c14, then ran once more in a
fresh clone with an empty HOME, held to two cores (taskset -c 0,1, so that
signoff ran two jobs for each configuration, as on a two-core machine). It
exited 0 in 89 min 46 s with 176.0 CPU-minutes (10,499 s user and 65 s
system), within the 120-minute limit of a two-core machine, with the same
verdicts and four caught faults.

The table below gives each bench's time in the run of 69d23f8, taken from
the first and last files of its run folders, with eight runs sharing the
eight cores, which is near each run's CPU time. Side by side, sixteen runs
shared the cores, and each took up to twice as long (760 s for stab and
456 s for sp at the crossing with slow transistors and fast passives, 401 s
for whole). Each bench's time-out (minutes in its configuration) is at least
three times its longest run with the cores shared so, sp and stab having
been raised to 30 and 45 minutes after the run of 46036d8.

.. list-table:: Bench time in CI, revision 69d23f8
   :header-rows: 1

   * - Bench
     - Runs
     - Minutes in all
     - Longest run (s)
   * - trim (twenty samples at five corners, one plain run)
     - 101
     - 84.7
     - 77
   * - stab at the four crossings
     - 4
     - 15.1
     - 581
   * - pa (search, then eight power steps)
     - 5
     - 14.7
     - 285
   * - model (search, block runs, fits, its own transient of the macro, trim budget)
     - 5
     - 14.1
     - 190
   * - whole
     - 5
     - 13.0
     - 296
   * - stab (search, then two kicks)
     - 5
     - 9.1
     - 115
   * - sp at the four crossings
     - 4
     - 8.1
     - 318
   * - sp (search, then three AC sweeps)
     - 5
     - 4.8
     - 78
   * - flow (two cores)
     - 1
     - 1.5
     - 91
   * - logic (RTL in Icarus and Verilator, gates in Icarus)
     - 1
     - 0.2
     - 11
   * - Total
     - 136
     - 165.2
     -

The pa runs took 7 to 9 minutes in the first build, because the mission
phase carried the logic as 74 standard cells at transistor level. pa now
carries only the logic's pin buffers there (benches/logic_pins.sp), while sp
and stab keep the synthesised cells and so still show at every corner that
they hold the fused code. The search phase at the crossing with slow
transistors and fast passives takes about 5 minutes, five times the others,
and the kit's resistor models print several hundred vmax warnings there; the
cause was not found.
