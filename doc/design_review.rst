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
       prints its open-loop replica ratio error. Met on the schematic: the worst of 100 samples is 4.22% (fast_hot sample 14). The per-sample open-loop ratio is not printed yet (signoff/pending, trim_replica_ratio); its systematic part is -0.26% to -0.02% (benches/design/rf_rep.sp).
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
       with IREF at 47.5 and 52.5 uA and the model's sweep of the untrimmed
       factor are not built yet and are listed in signoff/pending.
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
       recorded in section 2.
   * - R8
     - signoff skips its sign guard for figures in dB, so a signed
       model.psat_err_db of -2 would pass.
     - medium
     - The model prints the magnitude of the difference.
     - The model is not built yet and is listed in signoff/pending.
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
     - stab bench, row stability_decay of signoff/henspan.toml. Met on the schematic at every corner, worst 0.072 at fast_cold. The common-mode K printed by the sp bench is above 1e20 at every corner, as the case predicted, and gates nothing.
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

2. Run time
===========

One whole ``.ci/run`` in a fresh clone on this 8-core machine took 15 min 32 s,
of which ``signoff run`` spent 838 s on its spec check and 68 s on its two
planted faults, against the aim of 30 minutes and the limit of 120. The table
below gives the time of each bench's runs in that CI run, taken from its run
folders, with eight runs sharing the eight cores.

.. list-table:: Bench time in CI
   :header-rows: 1

   * - Bench
     - Runs
     - Minutes in all
     - Longest run (s)
   * - trim (twenty samples at five corners, one plain run)
     - 101
     - 42.4
     - 37
   * - pa (search, then eight power steps)
     - 5
     - 38.8
     - 563
   * - stab (search, then two kicks)
     - 5
     - 13.2
     - 169
   * - whole
     - 5
     - 5.7
     - 77
   * - sp (search, then three AC sweeps)
     - 5
     - 3.0
     - 42
   * - flow (two cores)
     - 1
     - 1.5
     - 89
   * - logic
     - 1
     - 0.2
     - 11
   * - Total
     - 123
     - 104.8
     -

The plan budgeted 6 minutes a pa run; the pa runs took 7 to 9 minutes here
because the phase after the search carries the logic as 74 standard cells at
transistor level, which the plan had not foreseen.
