==================================================
henspan 42 to 62 GHz power amplifier, IHP SG13G2
==================================================

1. Description
==============

henspan is a two-stage differential power amplifier macro for the transmit
stage of a mm-wave medical screening imager. It takes the upconverter's
differential output at 100 ohm and drives a single-ended 50 ohm antenna pad
with at least 10 dB of gain from 42 to 62 GHz, at 1.1 to 1.3 V and 0 to 85 C.

Both stages are capacitively neutralized common-emitter npn13G2 pairs. The
driver (16 units of Nx = 1 with 50 ohm ballast) runs in class A at 10 mA. The
output pair (48 units with 99.6 ohm RF-bypassed ballast) runs in class AB at
18 mA. The interstage and the output network are inductively coupled
resonators, each turned by a Norton transformation into one transformer and
one series inductor ("A 40-67 GHz Power Amplifier with 13dBm PSAT and 16% PAE
in 28nm CMOS LP", Sections III and IV, equations 1 to 7). Both are sized with
d = 2.4 and m/(d - m) = 1.2. The output network presents about 55 ohm between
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

The figures below come from the schematic, from ``signoff run
signoff/henspan.toml`` (the run that CI makes), with the trim search acting at
each corner and the code that it found on FUSE. Corners are tt at 1.2 V and
27 C, slow (ss, worst-case passives and HBT) at 1.1 V and 0 or 85 C, and fast
(ff, best-case) at 1.3 V and 0 or 85 C.

.. list-table:: Small signal, 50 ohm ports, differential input
   :header-rows: 1

   * - Parameter
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
     - fast_hot
     - Limit
   * - S21 at 42 GHz (dB)
     - 17.0
     - 16.7
     - 14.1
     - 18.4
     - 15.5
     - 10 or more
   * - S21 at 52 GHz (dB)
     - 17.7
     - 16.1
     - 13.2
     - 21.0
     - 18.0
     - 10 or more
   * - S21 at 62 GHz (dB)
     - 16.6
     - 14.6
     - 11.6
     - 20.4
     - 17.4
     - 10 or more
   * - Peak less lowest S21, 42 to 62 GHz (dB)
     - 1.40
     - 2.30
     - 2.64
     - 2.61
     - 2.49
     - 3 or less
   * - Least K, 1 to 110 GHz
     - 133
     - 109
     - 123
     - 166
     - 180
     - above 1
   * - Code found by the search
     - 13
     - 17
     - 15
     - 11
     - 10
     -

The greatest abs(Delta) is 0.988 at every corner. The common-mode K printed
by the sp bench is above 1e20, because the balun passes almost no common mode
to RFOUT. It proves nothing about common-mode stability, which the kicked
transient of the stab bench shows instead (worst ringing after 1 ns: 0.072 of
the first 0.4 ns, at fast_cold).

.. list-table:: Large signal at 52 GHz, stepped transient, -20 to +4 dBm available
   :header-rows: 1

   * - Parameter
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
     - fast_hot
     - Limit
   * - Small-signal gain (dB)
     - 17.3
     - 15.7
     - 13.0
     - 20.2
     - 17.5
     -
   * - Saturated output power (dBm)
     - 13.0
     - 11.5
     - 10.6
     - 14.9
     - 14.3
     - 8 or more
   * - Peak PAE, both supplies (%)
     - 18.6
     - 15.7
     - 13.1
     - 23.1
     - 20.8
     - 9 or more
   * - Output 1 dB compression (dBm)
     - 2.3
     - 2.6
     - 2.1
     - 2.7
     - 2.4
     -
   * - Peak Vce of the output pair (V)
     - 2.16
     - 1.81
     - 1.70
     - 2.73
     - 2.57
     - reported
   * - Least Vce of the output pair at the top step (V)
     - 0.19
     - 0.21
     - 0.26
     - 0.20
     - 0.18
     -
   * - Output pair base current at the top step (uA)
     - 615
     - 370
     - 262
     - 763
     - 911
     -

The saturated output power is the greatest output power of the sweep, at
+4 dBm available, where the gain has compressed by 6.4 to 9.3 dB. The output
bases are held by the low-impedance VB_OUT reference, so the collector swing
above the open-base breakdown is safe. The base current stays positive under
drive at every corner, so VB_OUT only sources it. At the top step the least
Vce of the output pair is 0.18 to 0.26 V, below the 0.4 V to which the HBT
model card is fitted, so the saturated power leans on the model outside its
fitted range.

.. list-table:: Bias and trim
   :header-rows: 1

   * - Parameter
     - Value
     - Limit
   * - Trimmed Iq error against 18 mA, worst of 100 samples (5 corners x 20)
     - 4.22% (fast_hot)
     - 6% or less
   * - Iq before trim at mid code, 100 samples
     - 17.0 to 21.1 mA
     - printed
   * - Iq at mid code, nominal, tt
     - 19.06 mA (1.059 x 18 mA)
     -
   * - Quiescent power after trim, tt
     - 38.8 mW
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

Every figure in this datasheet comes from the schematic. No block is drawn
yet, so no row holds after extraction, and the model of the specification is
not built yet. Two planted faults (output neutralization tied to its own
base, and a search without its settling cycle) are caught by the k_min row
and the logic bench. What is not met or not built is listed in signoff/pending,
which every CI run prints. The curves below were drawn by doc/plots.py from
the runs of the same `signoff run`.

.. image:: s21.png

.. image:: power.png
