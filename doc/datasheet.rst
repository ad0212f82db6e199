==================================================
henspan 42 to 62 GHz power amplifier, IHP SG13G2
==================================================

1. Description
==============

henspan is a two-stage differential power amplifier macro for the transmit
stage of a mm-wave medical screening imager. It takes the upconverter's
differential output at 100 ohm and drives a single-ended 50 ohm antenna pad
with at least 10 dB of gain from 42 to 62 GHz, at 1.1 to 1.3 V and 0 to 85 C.

Both stages are common-emitter npn13G2 pairs, neutralized by cross-coupled
dummy units whose base-collector junction tracks the active unit's. The
driver (24 units of Nx = 1 with 50 ohm ballast) runs in class A at 15 mA. The
output pair (48 units in 24 pair cells, each with 99.6 ohm ballasts and a
0.5 pF bypass between the two emitters) runs in class AB at 18 mA. The
interstage and the output network are inductively coupled resonators, each
turned by a Norton transformation into one transformer and one series
inductor ("A 40-67 GHz Power Amplifier with 13dBm PSAT and 16% PAE in 28nm
CMOS LP", Sections III and IV, equations 1 to 7). Both are sized with
d = 2.4 and m/(d - m) = 1.2. The interstage is scaled for the drawn output
array's base load, and its series inductor is the array's base bus. The output network presents about 55 ohm between
the collectors, absorbs 161 fF on each collector and converts to the
single-ended pad. Windings are lumped models with their DC resistance in
series and a parallel loss for a Q of 12 at 52 GHz.

The output stage's quiescent current is trimmed on every die. Its bias is a
diode-connected reference of 8 output units fed by a 5-bit binary
current-steering DAC (0.7 to 1.3 of nominal) from the host's IREF. During the
search a replica of 16 output units (one third of the output current) is
compared with a current forced by the tester on ITRIM, and trim_ctrl runs a
successive-approximation search clocked by the tester.

2. Ports
========

The macro has the ports below. Digital ports are CMOS levels of VDD.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - RFIN_P, RFIN_N
     - input
     - Differential RF input, 100 ohm, AC-coupled
   * - RFOUT
     - output
     - Single-ended RF output into 50 ohm
   * - VCC
     - supply
     - Collector supply of both stages, 1.1 to 1.3 V
   * - VDD
     - supply
     - Bias, DAC, comparator and trim logic, 1.1 to 1.3 V
   * - GND
     - supply
     - Ground
   * - IREF
     - input
     - 50 uA sourced by the host, within 5%
   * - ITRIM
     - input
     - Trim reference forced by the tester during the search, 6 mA (N = 3)
   * - TCLK
     - input
     - Search clock, 10 MHz at most
   * - TRST_N
     - input
     - Asynchronous reset, active low
   * - TSTART
     - input
     - Starts a search at the next rising TCLK edge
   * - CODE[4:0]
     - output
     - Code applied to the DAC, read back by the tester
   * - DONE
     - output
     - The search has finished and the replica is off
   * - FUSE[4:0]
     - input
     - Fused code
   * - FUSE_VALID
     - input
     - Selects FUSE, and holds the replica and comparator off

3. Performance
==============

The figures below come from ``signoff run signoff/henspan.toml`` (the run
that CI makes), with the trim search acting at each corner and the code that
it found on FUSE. pa_out, pa_bias and pa_dac are their extracted netlists
(capacitance only), the other blocks their schematics, and the bus
inductance and resistance of the drawn output array are estimated in
ip/henspan.sp. The large-signal figures come from ``signoff sim
signoff/henspan.toml pa`` at the five corners on the same netlists. Corners
are tt at 1.2 V and 27 C, slow (ss, worst-case passives and HBT) at 1.1 V and
0 or 85 C, and fast (ff, best-case) at 1.3 V and 0 or 85 C. The drawn output
array adds more capacitance and inductance than the output network absorbs,
so the gain falls off above 52 GHz and the rows marked missed are listed in
signoff/pending (doc/failures.rst, note 22).

.. list-table:: Small signal, 50 ohm ports, differential input, extracted core
   :header-rows: 1

   * - Parameter
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
     - fast_hot
     - Limit
   * - S21 at 42 GHz (dB)
     - 18.2
     - 16.6
     - 13.5
     - 21.6
     - 18.4
     - 10 or more
   * - S21 at 52 GHz (dB)
     - 12.6
     - 10.6
     - 7.4 (missed)
     - 16.7
     - 13.4
     - 10 or more
   * - S21 at 62 GHz (dB)
     - 5.3 (missed)
     - 2.8 (missed)
     - -0.5 (missed)
     - 9.7 (missed)
     - 6.4 (missed)
     - 10 or more
   * - Peak less lowest S21, 42 to 62 GHz (dB)
     - 13.3 (missed)
     - 14.4 (missed)
     - 14.9 (missed)
     - 11.9 (missed)
     - 12.1 (missed)
     - 3 or less
   * - Least K, 1 to 110 GHz
     - 426
     - 451
     - 506
     - 357
     - 444
     - above 1
   * - Code found by the search
     - 13
     - 17
     - 15
     - 11
     - 10
     -

The greatest abs(Delta) is 0.988 at every corner. On the schematic at tt it
lies at 1 GHz, the lowest frequency of the sweep, and falls steadily to 0.02
near 45 GHz (wrdata files of the sp bench at tt through ``signoff sim``). At
1 GHz the amplifier has no gain (S21 of -115 dB) and both ports reflect nearly
all, so abs(Delta) is close to abs(S11 S22). The 300 fF DC-blocking capacitors
leave the input almost open (abs(S11) 0.9999 at -11 degrees), and the grounded
secondary of the output balun shorts RFOUT (abs(S22) 0.988 at 178 degrees).
The common-mode K printed by the sp bench is above 2,000 at every corner,
because the balun passes almost no common mode to RFOUT. It proves nothing
about common-mode stability, which the kicked transients of the stab bench
show instead. A kick on one base of each pair rings down to 0.0075 of its
early peak-to-peak 1 ns later or less (fast_cold, common mode of the driver),
and slow kicks on the bases, on VCC and on VB_OUT, watched in 1 ns windows
for loops down to 1 GHz, to 0.0021 or less (fast_hot). Both are from the same
``signoff run`` on the extracted core. A 3.3 ohm resistor in the
interstage's secondary centre tap damps the output pair's common mode, which
rang at 46 GHz at fast_cold without it.

.. list-table:: Large signal at 52 GHz, stepped transient, -20 to +4 dBm available, extracted core
   :header-rows: 1

   * - Parameter
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
     - fast_hot
     - Limit
   * - Small-signal gain (dB)
     - 12.1
     - 10.1
     - 6.9
     - 16.0
     - 12.9
     -
   * - Saturated output power (dBm)
     - 9.4
     - 7.5 (missed)
     - 5.8 (missed)
     - 11.3
     - 10.7
     - 8 or more
   * - Peak PAE, both supplies (%)
     - 6.3 (missed)
     - 3.9 (missed)
     - 2.1 (missed)
     - 9.4
     - 7.9 (missed)
     - 9 or more
   * - Output 1 dB compression (dBm)
     - -0.3
     - -1.6
     - -1.7
     - 0.4
     - 1.1
     -
   * - Peak Vce of the output pair (V)
     - 1.98
     - 1.72
     - 1.61
     - 2.32
     - 2.24
     - reported
   * - Least Vce of the output pair at the top step (V)
     - 0.24
     - 0.29
     - 0.43
     - 0.18
     - 0.21
     -
   * - Output pair base current at the top step (uA)
     - 73
     - 70
     - 129
     - 109
     - 83
     -

The saturated output power is the greatest output power of the sweep, at
+4 dBm available. The small-signal gain at 52 GHz is 6 dB under the
schematic's, because the output network no longer matches the drawn array,
and the saturated power and PAE fall with it. The output bases are held by
the low-impedance VB_OUT reference, so the collector swing above the
open-base breakdown is safe. At the top step the least Vce of the output pair
is 0.18 to 0.43 V, below the 0.4 V to which the HBT model card is fitted at
every corner but slow_hot.

The trim figures below come from the same ``signoff run`` on the extracted
core, twenty mismatch samples at each corner.

.. list-table:: Bias and trim
   :header-rows: 1

   * - Parameter
     - Value
     - Limit
   * - Trimmed Iq error against 18 mA, worst of 100 samples (5 corners x 20)
     - 3.06% (fast_cold sample 14)
     - 6% or less
   * - Iq before trim at mid code, 100 samples
     - 16.9 to 20.5 mA
     - printed
   * - Iq at mid code, nominal, tt
     - 18.98 mA (1.055 x 18 mA)
     -
   * - Quiescent power after trim, tt
     - 44.1 mW
     - 75 mW or less
   * - DAC range, code 0 and 31, of nominal
     - 0.70 and 1.29 to 1.30
     -
   * - DAC DNL, nominal
     - 0.023 LSB or less
     -
   * - Comparator trip error, nominal
     - 2 to 10 uA
     -

The DAC and comparator figures come from benches/design/dac_codes.sp and
benches/design/cmp_trip.sp at the five corners, without mismatch.

The search logic, trim_ctrl, synthesises to 74 sg13g2 cells (13 flip-flops).
Through the kit's stock OpenROAD flow (flow/run_flow.sh) it routes with no
violation, and its worst slack with a 5% derate is 1.04 ns at the slow
library corner (1.08 V, 125 C) and 0.147 ns at the fast one (1.32 V, -40 C),
both hold, with TCLK at 10 MHz.

4. Trim procedure
=================

The output-stage current is trimmed once at production test, with RF off,
as follows.

1. Apply VCC, VDD and IREF, hold FUSE_VALID low and TRST_N high, then pull
   TRST_N low for at least 100 ns and release it. CODE reads 16.
2. Force I_TRIM = 18 mA / 3 = 6.00 mA into ITRIM, with a compliance of at
   least 1.6 V. ITRIM must not be forced while the replica is off, because
   only a small PMOS then holds it.
3. Run TCLK at 10 MHz or less, and hold TSTART high across one rising edge.
   The replica and comparator turn on at that edge, the next cycle settles
   them, and each of the following five cycles decides one bit, MSB first.
4. DONE rises at the sixth rising edge after the one that sampled TSTART.
   The replica and comparator are then off. Release ITRIM.
5. Read CODE[4:0] and fuse it. In the field FUSE_VALID is high, so the fused
   code drives the DAC and the replica stays off.

The DAC subtracts half an LSB while the search runs, so the search ends on the
code nearest to the target instead of the largest code below it.

5. Verification status
======================

pa_out, pa_bias and pa_dac are drawn (doc/layout.rst), pass DRC, LVS and
extraction in their own configurations, and their merged extracted netlists
are in every bench; the other blocks hold the transformers and inductors,
which stay lumped, and are simulated as schematics. With the drawn output
array the rows S21 at 52 and 62 GHz, flatness, whole-circuit gain at
slow_hot, saturated power and PAE are missed, after three recorded attempts,
and are listed in signoff/pending with their figures. The model of the
specification is not built yet. Three planted faults (driver DC blocks
entered in nm, a search without its settling cycle, a DAC switch wired to
the dump bus in the layout) are caught by the main_gain_tt row, the logic
bench and LVS. The curves below were drawn by doc/plots.py from the sp runs
of the same ``signoff run`` and the pa runs of ``signoff sim`` on the
extracted core.

.. image:: s21.png

.. image:: power.png
