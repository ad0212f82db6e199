=============================
henspan block design benches
=============================

1. Scope
========

The benches in benches/design test one or a few blocks each, with stand-ins
for their neighbours, and hold no locked row. They are run by ``make design``
(``signoff sim benches/design/design.toml``) at the five corners. Every figure
below comes from the schematic, from that command as run on this revision,
without mismatch. The RF benches bias the chain with a diode reference of 8
output units fed by 3 mA and one driver unit fed by 0.625 mA, so their S21
and power differ slightly from the whole-circuit rows in the datasheet.

2. Output network (pa_onet_eff)
===============================

The output network is loaded by the output array at its collectors and by 50
ohm at RFOUT. The table gives the impedance that the collectors see, and the
passive efficiency.

.. list-table:: pa_onet_eff
   :header-rows: 1

   * - Corner
     - Zin at 42 / 52 / 62 GHz (ohm)
     - Parallel R at 52 GHz (ohm)
     - Efficiency at 42 / 52 / 62 GHz (%)
   * - tt
     - 40+25j / 47+15j / 60+5j
     - 51.8
     - 77.3 / 76.7 / 72.1
   * - slow_cold
     - 40+19j / 46+12j / 59-0j
     - 48.6
     - 78.1 / 76.9 / 70.9
   * - slow_hot
     - 41+19j / 46+11j / 58-1j
     - 48.5
     - 78.1 / 76.9 / 70.9
   * - fast_cold
     - 37+31j / 49+19j / 61+9j
     - 56.7
     - 76.4 / 76.3 / 72.8
   * - fast_hot
     - 37+31j / 50+19j / 61+9j
     - 57.1
     - 76.4 / 76.3 / 72.8

The plan asks for 70% or more at 42, 52 and 62 GHz, which holds at every
corner.

3. RF chain (rf_sp, rf_pa, rf_kick, rf_rep)
===========================================

The table below gives the chain's gain split and its large-signal stress.
The interstage gain is from the driver input to the output bases.

.. list-table:: RF chain
   :header-rows: 1

   * - Corner
     - Driver with interstage at 52 GHz (dB)
     - Output stage at 52 GHz (dB)
     - Pout where the least Vce reaches 0.4 V (dBm)
     - Least Vce at +2 dBm (V)
     - Replica error with rep at VCC (%)
     - Iq step when the replica turns off (%)
   * - tt
     - 1.2
     - 15.7
     - 9.8
     - 0.21
     - -0.08
     - 0.27
   * - slow_cold
     - -0.1
     - 15.1
     - 8.7
     - 0.24
     - -0.13
     - 0.38
   * - slow_hot
     - -1.3
     - 13.5
     - 8.8
     - 0.33
     - -0.26
     - 0.67
   * - fast_cold
     - 3.3
     - 17.3
     - 10.6
     - 0.19
     - -0.02
     - 0.12
   * - fast_hot
     - 2.1
     - 15.5
     - 10.7
     - 0.20
     - -0.05
     - 0.21

The driver with the interstage misses the plan's 9 dB, and the output stage
exceeds its 6 dB, so the sum meets the S21 rows. The Iq step misses 0.5% at
slow_hot, because the 16 replica units draw twice the base current of the 8
reference units through VB_OUT's 34 ohm. Both are listed in signoff/pending.

In rf_kick, 8 fC kicks on each base in common and in differential mode, at the
output bases and at the driver bases, ring down to 0.17% or less of their
first peak-to-peak within 1.4 ns at every corner.

4. Bias (bias_zout, bias_trim)
==============================

The table below gives VB_OUT's impedance with the 20 pF bypass at its node,
and the search replayed against the real pa_out in bias_trim.

.. list-table:: Bias
   :header-rows: 1

   * - Corner
     - VB_OUT at DC, code 0 / 31 (ohm)
     - VB_OUT at 10 GHz, code 0 / 31 (ohm)
     - Code found
     - Wrong decisions
     - Settling at 80 ns (eighths of an LSB)
     - Trimmed error (%)
   * - tt
     - 30.1 / 24.2
     - 0.75 / 0.76
     - 13
     - 0
     - 0.27
     - -0.51
   * - slow_cold
     - 31.1 / 25.2
     - 0.69 / 0.70
     - 18
     - 1
     - 0.68
     - 1.28
   * - slow_hot
     - 34.1 / 26.9
     - 0.69 / 0.70
     - 16
     - 1
     - 0.84
     - 1.72
   * - fast_cold
     - 27.1 / 21.9
     - 0.82 / 0.83
     - 11
     - 0
     - 0.20
     - -0.60
   * - fast_hot
     - 30.1 / 23.5
     - 0.83 / 0.84
     - 10
     - 0
     - 0.21
     - -0.57

VB_OUT misses the plan's 20 ohm at DC, and is listed in signoff/pending.
bias_trim replays the MSB-first sequence with its decisions taken from a
static sweep of the comparator; at slow_cold and slow_hot one of its six
replayed decisions differs from the static sweep, which moves the code found
by one LSB. The whole-circuit trim bench, with the RTL acting, is the one that
holds the iq_trimmed row.

5. DAC (dac_codes)
==================

The table below gives the DAC's range and linearity over all 32 codes.

.. list-table:: DAC
   :header-rows: 1

   * - Corner
     - Mid-code current (mA)
     - Code 0 / 31 of mid code
     - LSB (% of mid code)
     - DNL (LSB)
     - INL (LSB)
     - Search offset (LSB)
   * - tt
     - 3.11
     - 0.703 / 1.294
     - 1.91
     - 0.010
     - 0.076
     - 0.500
   * - slow_cold
     - 2.91
     - 0.706 / 1.287
     - 1.87
     - 0.023
     - 0.178
     - 0.500
   * - slow_hot
     - 3.06
     - 0.704 / 1.292
     - 1.90
     - 0.014
     - 0.107
     - 0.500
   * - fast_cold
     - 3.20
     - 0.702 / 1.296
     - 1.92
     - 0.007
     - 0.056
     - 0.500
   * - fast_hot
     - 3.27
     - 0.701 / 1.297
     - 1.92
     - 0.005
     - 0.040
     - 0.500

6. Comparator (cmp_trip)
========================

The comparator is loaded by 16 stand-in replica units. Its trip error is the
replica current at the trip less I_TRIM, as a share of I_TRIM.

.. list-table:: Comparator
   :header-rows: 1

   * - Corner
     - Trip error (%)
     - Trip error with the replica at VCC (%)
     - Decision, small step, rise / fall (ns)
     - Decision after a 30% step (ns)
     - Peak rep, 30% excess of I_TRIM (V)
   * - tt
     - -0.087
     - -0.035
     - 15.6 / 6.7
     - 31.4
     - 1.46
   * - slow_cold
     - -0.054
     - -0.018
     - 40.4 / 6.9
     - 34.5
     - 1.35
   * - slow_hot
     - -0.070
     - -0.030
     - 14.1 / 7.9
     - 22.7
     - 1.39
   * - fast_cold
     - -0.126
     - -0.061
     - 12.5 / 6.0
     - 33.9
     - 1.54
   * - fast_hot
     - -0.160
     - -0.096
     - 8.1 / 7.1
     - 26.5
     - 1.57

The trip error stays within the plan's 0.25% and every decision within 50 ns.
While I_TRIM exceeds the replica current, rep is clamped at 1.57 V at the
most (fast_hot), below the model card's 1.6 V but with little margin.
