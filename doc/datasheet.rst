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
driver, ten pair cells of Nx = 1 with each pair's emitters joined on one
25 ohm ballast, runs in class A at 0.625 mA a device. The output pair, 42
units in 21 pair cells with each pair's emitters joined on one 50 ohm
ballast, runs in class AB at 18 mA. The differential signal sees the joined
emitters as a virtual ground, so no bypass capacitor is needed. The
interstage and the output network are inductively coupled resonators, each
turned by a Norton transformation into one transformer and one series
inductor ("A 40-67 GHz Power Amplifier with 13dBm PSAT and 16% PAE in 28nm
CMOS LP", Sections III and IV, equations 1 to 7). Both are sized with
d = 2.4 and m/(d - m) = 1.2. The interstage is scaled by 1.2 for the drawn
output array's base load, and its series inductor is the array's base bus.
The output network, at a Norton ratio of 1.6, absorbs 95.5 fF between the
collectors (about 190 fF on each, the drawn array's devices and wiring) and
converts to the single-ended pad. Windings are lumped models with their DC
resistance in series and a parallel loss for a Q of 12 at 52 GHz.

The output stage's quiescent current is trimmed on every die. Its bias is a
diode-connected reference of 7 output units fed by a 5-bit binary
current-steering DAC (0.7 to 1.3 of nominal) from the host's IREF. During the
search a replica of 14 output units in 7 pair cells (one third of the output
current) is compared with a current forced by the tester on ITRIM, and
trim_ctrl runs a successive-approximation search clocked by the tester.

A Python model, fed by block runs at each corner, gives the gain ripple,
AM-AM, AM-PM and group delay over the imaging chirp and the trim error
budget, and its saturated power is held to the transistors' (section 5).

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

3. Operating conditions
=======================

The macro is specified over the conditions below. Every figure of this
datasheet was simulated at the five corners of the first table in section 4,
which combine these ranges with the kit's process corners.

.. list-table:: Operating conditions
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
   * - VCC and VDD (V)
     - 1.1
     - 1.2
     - 1.3
   * - Junction temperature of the die, ambient of the benches (C)
     - 0
     - 27
     - 85
   * - IREF, sourced by the host (uA)
     - 47.5
     - 50
     - 52.5
   * - Source, differential, between RFIN_P and RFIN_N (ohm)
     -
     - 100
     -
   * - Load at RFOUT (ohm)
     -
     - 50
     -
   * - Available input power at 52 GHz, characterized (dBm)
     -
     -
     - +4
   * - TCLK during a search (MHz)
     -
     - 10
     - 10

The supplies are fed through 0.2 ohm and 100 pH in every bench. In every
bench the search runs at the corner being measured. The 6% window holds at
the supply, temperature and IREF at which the search ran. Under a fixed code
Iq drifts with supply and temperature and follows IREF in proportion, so a
code found at 27 C and 1.2 V misses the window at the ends of the supply and
temperature range.

4. Performance
==============

The figures below come from ``signoff run signoff/henspan.toml`` in the CI
run of revision 6b06b56 (doc/design_review.rst, section 4), with the trim
search acting at each corner and the code that it found on FUSE. pa_out,
pa_bias and pa_dac are their extracted netlists (capacitance only), the other
blocks their schematics, and the inductance and resistance of the drawn
output array's buses, collector vias and straps are estimated in
ip/henspan.sp. Corners are tt at 1.2 V and 27 C, slow (ss, worst-case
passives and HBT) at 1.1 V and 0 or 85 C, and fast (ff, best-case) at 1.3 V
and 0 or 85 C. Every locked row is met at every corner, and only the stretch
row of group delay, a figure of the model, is missed (section 5).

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
     - 22.34
     - 21.11
     - 17.95
     - 25.22
     - 21.94
     - 10 or more
   * - S21 at 52 GHz (dB)
     - 21.58
     - 19.68
     - 16.35
     - 25.73
     - 22.13
     - 10 or more
   * - S21 at 62 GHz (dB)
     - 21.03
     - 19.06
     - 15.52
     - 25.20
     - 21.50
     - 10 or more
   * - Peak less lowest S21, 42 to 62 GHz (dB)
     - 1.56
     - 2.07
     - 2.44
     - 1.02
     - 1.22
     - 3 or less
   * - Least K, 1 to 110 GHz
     - 69
     - 84
     - 106
     - 47
     - 66
     - above 1
   * - Whole circuit, gain of a 52 GHz tone (dB)
     - 20.45
     - 18.84
     - 15.93
     - 23.42
     - 21.02
     - 10 or more
   * - Code found by the search
     - 14
     - 18
     - 16
     - 12
     - 11
     - 

The whole-circuit gain is read from the macro's transient at 52 GHz, after
the search that it runs itself, in the last ten periods of a -20 dBm tone.
The greatest abs(Delta) is 0.988 at every corner. At tt it lies at 1 GHz,
the lowest frequency of the sweep, and its least is 0.03 at 69.5 GHz (the sp
bench's port files in the same run). At 1 GHz the amplifier has no gain
(S21 of -111 dB) and both ports reflect nearly all, so abs(Delta) is close to
abs(S11 S22). The 300 fF DC-blocking capacitors leave the input almost open
(abs(S11) 0.9999 at -11 degrees), and the grounded secondary of the output
balun shorts RFOUT (abs(S22) 0.988 at 178 degrees). The common-mode K printed
by the sp bench is above 50,000 at every corner, because the balun passes
almost no common mode to RFOUT. It proves nothing about common-mode
stability, which the kicked transients of the stab bench show instead. A kick
on one base of each pair rings down to 0.0056 of its early peak-to-peak 1 ns
later or less (fast_cold, common mode of the driver), and slow kicks on the
bases, on VCC and on VB_OUT, watched in 1 ns windows for loops down to 1 GHz,
to 0.0030 or less (slow_cold, VB_OUT). Both are from the same ``signoff
run`` on the extracted core. A 3.3 ohm resistor in the interstage's
secondary centre tap damps the output pair's common mode, which rang at
46 GHz at fast_cold without it.

.. image:: s21.png

The specification's ranges also allow the transistors and the passives to
sit at opposite corners, and the temperature at either end with either
supply. The table below gives the sp and stab figures at these four
crossings, from ``signoff run signoff/crossings.toml`` in the same CI run on
the same netlists. The crossing of slow transistors with fast passives has
the least margin, 2.75 dB of flatness against 3 dB.

.. list-table:: Small signal and stability at the crossings, extracted core
   :header-rows: 1

   * - Parameter
     - ss, 1.3 V, 0 C
     - ff, 1.1 V, 85 C
     - ss HBT, ff passives, 1.1 V, 85 C
     - ff HBT, ss passives, 1.3 V, 0 C
     - Limit
   * - S21 at 42 GHz (dB)
     - 21.42
     - 21.72
     - 17.30
     - 26.17
     - 10 or more
   * - S21 at 52 GHz (dB)
     - 20.03
     - 21.84
     - 16.17
     - 25.63
     - 10 or more
   * - S21 at 62 GHz (dB)
     - 19.48
     - 21.19
     - 14.66
     - 25.63
     - 10 or more
   * - Peak less lowest S21, 42 to 62 GHz (dB)
     - 1.97
     - 1.26
     - 2.75
     - 1.33
     - 3 or less
   * - Least K, 1 to 110 GHz
     - 78
     - 70
     - 127
     - 38
     - above 1
   * - Greatest abs(Delta), 1 to 110 GHz
     - 0.988
     - 0.988
     - 0.988
     - 0.988
     - below 1
   * - Kicked ringing, late against early
     - 0.0025
     - 0.0023
     - 0.0021
     - 0.0019
     - 0.5 or less (own row)
   * - Code found by the search
     - 14
     - 13
     - 16
     - 12
     - 

The large-signal figures come from the pa bench, eight steps of available
power at 52 GHz, each 0.6 ns long and read in its last ten periods.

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
     - 20.45
     - 18.84
     - 15.93
     - 23.43
     - 21.03
     - 
   * - Saturated output power (dBm)
     - 11.99
     - 10.39
     - 9.77
     - 13.69
     - 13.35
     - 8 or more
   * - Peak PAE, both supplies (%)
     - 12.74
     - 10.71
     - 9.13
     - 15.42
     - 14.43
     - 9 or more
   * - Output 1 dB compression (dBm)
     - 2.26
     - 0.78
     - -0.15
     - 4.91
     - 3.21
     - 
   * - AM-PM at 1 dB compression, interpolated between steps (deg)
     - 1.63
     - 1.71
     - 1.90
     - 1.18
     - 1.42
     - 
   * - Peak Vce of the output pair (V)
     - 1.91
     - 1.64
     - 1.59
     - 2.28
     - 2.22
     - reported
   * - Least Vce of the output pair at the top step (V)
     - 0.27
     - 0.29
     - 0.31
     - 0.24
     - 0.24
     - 
   * - Output array base current at the top step (mA)
     - 0.67
     - 0.53
     - 0.57
     - 0.50
     - 0.87
     - 

The saturated output power is the greatest output power of the sweep, at
+4 dBm available. Peak PAE counts the power of both supplies. Its least
margin is at slow_hot, 9.13% against 9%. The output bases are held by the
low-impedance VB_OUT reference, so the collector swing above the open-base
breakdown is safe. At the top step the least Vce of the output pair is 0.24
to 0.31 V, below the 0.4 V to which the HBT model card is fitted at every
corner but slow_hot (budget_vce_least in signoff/pending).

.. image:: power.png

The trim figures below come from the same ``signoff run`` on the extracted
core, twenty mismatch samples at each corner, each trimmed by the search at
its own corner.

.. list-table:: Bias and trim
   :header-rows: 1

   * - Parameter
     - Value
     - Limit
   * - Trimmed Iq error against 18 mA, worst of 100 samples (5 corners x 20)
     - 4.62% (slow_cold sample 2)
     - 6% or less
   * - Trimmed Iq error, worst of twenty samples, tt
     - 3.65% (sample 10)
     -
   * - Iq before trim at mid code, 100 samples
     - 16.75 to 20.72 mA
     - printed
   * - Iq at mid code, nominal, tt
     - 18.71 mA (1.040 x 18 mA)
     -
   * - Quiescent power after trim, tt
     - 41.5 mW
     - 75 mW or less
   * - DAC current at codes 0 and 31, 60 samples at tt, slow_cold and fast_hot
     - 1.99 to 2.21 mA and 3.73 to 4.14 mA, a ratio of 1.866 to 1.877
     -
   * - DAC DNL over all 32 codes, worst of the same 60 samples
     - 0.110 LSB (fast_hot sample 1)
     - 0.2 LSB or less (pa_dac's own row)

The DAC figures come from the bench dac_alone of ``signoff run
signoff/pa_dac.toml`` in the same CI run, on the extracted pa_dac with the
search's half-LSB offset on and its output held at 0.9 V. The model's trim
budget (section 5) predicts the spread from block runs.

.. image:: trim_histogram.png

The search logic, trim_ctrl, synthesises in ``make logic`` (logic/synth.tcl)
to 74 sg13g2 cells (13 flip-flops). Its self-checking bench,
tests/logic/trim_ctrl_tb.sv, runs on the RTL in Icarus and in Verilator and
on that gate netlist in Icarus with the kit's standard-cell models, and finds
no failure and no unknown output after reset in any of the three runs
(tests/logic/run_bench.sh, which ``signoff run signoff/henspan.toml`` runs as
bench logic). The kit's stock OpenROAD flow synthesises it again and adds
port, clock-tree and hold buffers. The figures below, with TCLK at 10 MHz and
a 5% derate, come from flow/run_flow.sh, bench flow of the same signoff run.

.. list-table:: trim_ctrl through the stock OpenROAD flow
   :header-rows: 1

   * - Parameter
     - Value
   * - Routing violations
     - 0
   * - Standard-cell area, fill left out
     - 2087 um^2
   * - Standard cells, fill and decap left out
     - 143: 13 flip-flops, 66 logic gates, 60 timing-repair buffers, 4 clock-tree cells
   * - Worst slack, slow library corner (1.08 V, 125 C)
     - 1.04 ns, hold
   * - Worst slack, fast library corner (1.32 V, -40 C)
     - 0.147 ns, hold

5. Model
========

The Python model (henspan/model.py) predicts gain ripple, AM-AM, AM-PM,
group delay and trim error from block runs that the model bench makes at
each corner, on the same netlists as the transistor benches. The four RF
blocks (driver with its input network, interstage, output stage with its
bus, output network) are each measured alone as differential two-ports from
40 to 64 GHz (benches/model_blocks.sp), and their ABCD matrices are
cascaded to the macro's response A(f) = Vout/E and to the base voltage of
the output pair per source EMF, Hb(f). The driver and the output stage are
each stepped in power at 52 GHz alone, the driver from the 100 ohm source
into the output stage's small-signal input impedance (benches/model_driver.sp),
the output stage with the interstage from a Norton current with the driver's
small-signal output admittance, into 50 ohm (benches/model_output.sp). Each
stage's complex gain against its AC value is fitted to the memory polynomial
of "Digital predistortion of wideband signals based on power amplifier model
with memory" with the memory depth set to zero, y = sum over k of
a_k x abs(x)^(k-1), to fifth order. At frequency f and EMF E the output is

    Vout(f, E) = A(f) E g1(E) g2(abs(Hb(f)) E abs(g1(E)))

where g1 is the driver's gain against its AC value as a function of E and g2
the output stage's as a function of the base voltage that its drive would
give a linear output stage. g2 so holds the interstage's phase shift as the
output pair's input impedance moves with drive. The stages are taken as
memoryless, so a chirp step sees the compression fitted at 52 GHz at the
drive that its own frequency brings to each stage.

The model bench also simulates the macro itself on transistors, in mission
mode with the code that its own search found: an AC run for S21 and a
transient at 52 GHz at -20, 0, +2 and +4 dBm available, each step 0.6 ns,
read in its last ten periods as the pa bench reads it. Its greatest output
power is the transistors' Psat against which the model's is held. The
model's three transients integrate with trap at 0.5 ps, which reads the
small-signal gain within 0.1 dB of AC. The pa bench integrates with gear at
0.25 ps, because trap stopped with "timestep too small" at fast_hot and gear
at 0.5 ps damps the resonant networks and reads Psat about 0.1 dB low
(doc/failures.rst, note 23). Psat and PAE are read with gear at 0.25 ps. At
finer steps ngspice reads them lower through the kit HBT card's epitaxial
charge term (qco), not through the circuit. The Psat of the model bench's
own transient stands 0.01 to 0.05 dB above the pa bench's. An output unit
heats with a time constant near 4.9 ns, longer than a step. Held at +4 dBm
for 25 ns, the first drawn array's output power moved by +0.015, -0.083 and
+0.021 dB at tt, slow_hot and fast_cold against its value at 0.6 ns
(``make psat-settle``, doc/design_benches.rst, section 10), so the steps
are not lengthened.

The stepped imaging chirp runs from 42 to 62 GHz in 0.5 GHz steps, each at
constant amplitude. At every step the model gives the output amplitude and
phase from -20 to +4 dBm available in 0.05 dB steps. AM-PM is the phase at
1 dB compression against the lowest drive's, interpolated at the
compression point, and the table gives the worst step. Group delay is
-dphi/domega by central differences over the steps, at -20 dBm and at the
input power of 1 dB compression at 52 GHz. Its spread from 46 to 60 GHz,
6.1 to 10.5 ps, misses the stretch limit of 5 ps at every corner. The delay
is greatest at the low edge of the band and least at 54 to 59 GHz. The
networks were centred for gain and flatness, not for delay
(stretch_group_delay in signoff/pending).

The table below gives the model's figures from the model bench of
``signoff run signoff/henspan.toml`` in the CI run of revision 6b06b56, on
the extracted core.

.. list-table:: Model against the transistors, extracted core
   :header-rows: 1

   * - Parameter
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
     - fast_hot
     - Limit
   * - Psat at 52 GHz, model / transistors (dBm)
     - 12.10 / 12.04
     - 10.47 / 10.43
     - 9.90 / 9.82
     - 13.67 / 13.70
     - 13.45 / 13.40
     - 
   * - Psat, model less transistors, magnitude (dB)
     - 0.06
     - 0.05
     - 0.08
     - 0.03
     - 0.05
     - 0.5 or less
   * - S21 at 52 GHz, model (dB)
     - 21.59
     - 19.69
     - 16.37
     - 25.74
     - 22.15
     - 10 or more, tt (own row)
   * - S21 at 42, 52 and 62 GHz, model less the macro's AC run, largest magnitude (dB)
     - 0.012
     - 0.022
     - 0.019
     - 0.011
     - 0.013
     - 
   * - Input 1 dB compression at 52 GHz (dBm available)
     - -15.5
     - -15.2
     - -13.4
     - -16.6
     - -15.0
     - 
   * - Compression there, driver / output stage (dB)
     - 0.49 / 2.04
     - 0.48 / 1.83
     - 0.42 / 1.25
     - 0.64 / 2.74
     - 0.48 / 1.90
     - 
   * - AM-PM at 1 dB compression, worst of 41 chirp steps (deg)
     - 1.3
     - 1.4
     - 1.5
     - 1.1
     - 1.2
     - 5 or less (stretch)
   * - Group delay, greatest less least, 46 to 60 GHz, small signal / worst drive (ps)
     - 8.8 / 8.8
     - 6.7 / 6.7
     - 6.1 / 6.2
     - 10.3 / 10.3
     - 10.5 / 10.5
     - 5 or less (stretch), missed
   * - Fit, greatest distance from its points, driver (dB / deg)
     - 0.10 / 0.61
     - 0.09 / 0.50
     - 0.02 / 0.34
     - 0.16 / 0.82
     - 0.08 / 0.56
     - 
   * - Fit, greatest distance from its points, output stage (dB / deg)
     - 0.35 / 1.41
     - 0.35 / 1.12
     - 0.23 / 0.75
     - 0.41 / 2.02
     - 0.30 / 1.56
     - 

Against the pa bench's eight steps at 52 GHz, which integrate with gear, the
model's gain lies within 0.45 dB of the transistors' at every corner. Its
AM-PM lies under theirs at every step above the lowest, by up to 5.2 degrees
at tt and up to 7.8 degrees at fast_cold, and the gap is widest at the top
step, +4 dBm. At 1 dB compression the pa bench reads 1.2 to 1.9 degrees of
AM-PM at 52 GHz (section 4) and the model 1.1 to 1.5 degrees at the worst
chirp step, both under the stretch limit of 5 degrees. The figure below
shows tt and slow_hot, and the group delay follows it.

.. image:: amam_ampm.png

.. image:: group_delay.png

The trim error budget comes from one DC run of the macro at each corner
(benches/model_trim.sp, henspan/trim_budget.py), without mismatch. It reads
Iq in mission mode at codes 0 and 31 and at the five codes around the one
that the search found (codes between are interpolated, the DAC's INL being
under 0.1 LSB), the replica and output currents in trim mode at the code
nearest 18 mA with ITRIM held at the collectors' voltage, and the
comparator's trip. The random part of the replica ratio comes from the kit's
HBT mismatch model, which draws each npn13G2 instance's area with a 10%
standard deviation (sg13g2_hbt_mod_mismatch.lib in the kit). An area change
moves a unit's current by 1 - RE/Rtot of itself, RE the ballast and Rtot the
unit's incremental resistance from VB_OUT, which the run measures, so the
ratio's standard deviation is that share times 10% times sqrt(1/42 + 1/14).
The fused code leaves Iq between the mission-mode offset less one step and
the offset. The table below gives the budget of the same signoff run.

.. list-table:: Trim error budget, extracted core
   :header-rows: 1

   * - Parameter
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
     - fast_hot
     - Limit
   * - Code found by the search
     - 14
     - 18
     - 16
     - 12
     - 11
     - 
   * - DAC step at 18 mA (% of 18 mA)
     - 1.95
     - 1.75
     - 1.86
     - 2.04
     - 2.10
     - 
   * - Greatest DNL of the four steps around the code (LSB)
     - 0.003
     - 0.008
     - 0.003
     - 0.004
     - 0.004
     - 
   * - Mission less trim-mode Iq at one code (LSB)
     - 0.65
     - 0.72
     - 0.86
     - 0.58
     - 0.61
     - 
   * - Replica ratio error / comparator trip error, systematic (%)
     - +0.16 / -0.08
     - +0.16 / -0.07
     - +0.23 / -0.07
     - +0.13 / -0.12
     - +0.15 / -0.15
     - 
   * - Current share of an area change of one unit
     - 0.48
     - 0.48
     - 0.52
     - 0.45
     - 0.51
     - 
   * - Replica ratio, standard deviation from the kit's area mismatch (%)
     - 1.49
     - 1.47
     - 1.60
     - 1.40
     - 1.58
     - 
   * - Worst of twenty samples, terms added, 95% bound (%)
     - 5.99
     - 5.91
     - 6.73
     - 5.65
     - 6.35
     - 6 or less (trim row)
   * - Share of dies outside 6% (%)
     - 0.014
     - 0.011
     - 0.049
     - 0.007
     - 0.036
     - 
   * - Untrimmed factor that trims within 6%, random error left out
     - 0.71 to 1.46
     - 0.77 to 1.57
     - 0.74 to 1.51
     - 0.68 to 1.40
     - 0.66 to 1.37
     - 
   * - Worst error over the untrimmed spread of 0.85 to 1.25, random error left out (%)
     - 1.25
     - 1.24
     - 1.64
     - 1.29
     - 1.27
     - 

The bound that adds every term's worst and the random term's 95% limit
passes 6% at slow_hot and fast_hot, while the trim bench's 100 samples (5
corners of 20) reach 4.62% at worst (section 4). Taking the quantization as
spread evenly over its step and the random ratio error as normal, the share
of dies outside 6% is 0.05% at slow_hot and 0.04% or less at the other
corners. The random term dominates. The replica ratio's standard deviation
predicted here is 1.40 to 1.60%. The trim bench prints each sample's
open-loop ratio error, and over its twenty samples, which draw the same
mismatch at every corner, the standard deviation is 1.68 to 1.99%
(budget_replica_random in signoff/pending).

6. Trim procedure
=================

The output-stage current is trimmed once at production test, with RF off.
The tester runs one search of trim_ctrl, reads the code that it found and
fuses it. The fused code holds Iq within 6% of 18 mA at the supply,
temperature and IREF of that search, and away from them Iq drifts under the
fixed code (section 3). The table below gives the steps in order. Simulated
times are those of the tester in benches/harness.sp, counted from the start
of the supply ramp. E0 is the rising TCLK edge that samples TSTART, and E1
to E7 are the rising edges after it.

.. list-table:: Trim steps
   :header-rows: 1
   :widths: 4 14 14 30 34 30

   * - Step
     - Action
     - Pins
     - Level
     - As simulated
     - Limit
   * - 1
     - Power up
     - VCC, VDD, IREF
     - VCC and VDD 1.1 to 1.3 V. IREF 50 uA sourced into the pin.
     - Supplies ramped from 0 V in 20 ns through 0.2 ohm and 100 pH. IREF
       ramped in 20 ns from a source of 10 Mohm.
     - IREF within 5% of 50 uA.
   * - 2
     - Idle the other pins
     - FUSE_VALID, TSTART, TCLK, TRST_N, ITRIM, RFIN_P, RFIN_N, RFOUT
     - FUSE_VALID, TSTART and TCLK low, TRST_N high. ITRIM open. No RF
       drive, RFOUT into 50 ohm.
     - TRST_N rises with VDD. Every digital input is driven through 50 ohm
       with 2 ns edges. RFIN_P and RFIN_N each end in 50 ohm.
     - FUSE_VALID low until step 12.
   * - 3
     - Reset
     - TRST_N, CODE[4:0], DONE
     - TRST_N low, then high. CODE then reads 10000 (16) and DONE low.
     - Low from 100 to 200 ns.
     - Low for 100 ns or more. Released 20 ns or more after a rising TCLK
       edge if TCLK is running.
   * - 4
     - Run the clock
     - TCLK
     - 0 V to VDD, 50% duty.
     - 10 MHz, 2 ns edges, first rising edge at 300 ns.
     - 10 MHz at most. High and low for 50 ns or more.
   * - 5
     - Start the search
     - TSTART
     - High across E0 alone.
     - High from 350 to 450 ns, about E0 at 400 ns, so 50 ns of setup and
       50 ns of hold.
     - Setup 50 ns or more, hold 20 ns or more. Low again by E7.
   * - 6
     - Force ITRIM
     - ITRIM
     - 6.00 mA into the pin (18 mA / 3), compliance 1.6 V or more.
     - Ramped in 10 ns from E0, 400 ns.
     - After E0, and at 6.00 mA by E1.
   * - 7
     - Let the search run
     - ITRIM, TCLK
     - ITRIM held at 6.00 mA. The pin stays at 1.57 V or less.
     - E1 at 500 ns settles the replica and comparator. E2 to E6, 600 to
       1000 ns, decide CODE[4] to CODE[0].
     - TSTART, FUSE_VALID and ITRIM unchanged.
   * - 8
     - Wait for DONE
     - DONE
     - High.
     - Rises at E6, 1000 ns. The replica and comparator turn off at the same
       edge.
     - Read 80 ns or more after E6.
   * - 9
     - Release ITRIM
     - ITRIM
     - 0 mA.
     - Ramped down in 10 ns from E6, 1000 ns.
     - At E6 or as soon after it as the tester can.
   * - 10
     - Read the code
     - CODE[4:0]
     - CMOS levels of VDD, sensed at VDD / 2.
     - Strobed at 1060 ns, with 1 pF on each output.
     - 80 ns or more after E6.
   * - 11
     - Blow the fuses
     - FUSE[4:0]
     - The code read in step 10.
     - Driven from a latch at 1060 ns, 2 ns edges.
     - Stable before FUSE_VALID rises.
   * - 12
     - Select the fuses
     - FUSE_VALID, CODE[4:0]
     - FUSE_VALID high. CODE then reads FUSE.
     - High at 1100 ns. CODE read again at 1150 ns, RF applied from 1200 ns.
     - CODE equal to the code read in step 10.

The simulated times are those of every bench that runs a search before its
measurement (benches/search.sp ahead of the sp, stab, pa and model benches,
and benches/whole.sp). TCLK runs at 10 MHz in all of them, and no other rate
was simulated. benches/trim.sp starts the same tester 100 ns later (E0 at
500 ns), so that Iq at mid code has settled from power-up before TSTART.

The limits are derived as follows. TCLK is held to the simulated 10 MHz. At
that rate a code step has 100 ns before the next decision, and the DAC is
within 1/8 LSB of its final current 80 ns after one (doc/design_benches.rst,
section 4). The flow's constraint (flow/constraint.sdc) is the same 100 ns
clock with equal high and low times. It has every input but TCLK change 20 ns
after a rising TCLK edge and reads CODE and DONE 20 ns before the next one,
and the stock flow meets it at both library corners (section 4). The 20 ns of
hold on TSTART and on the release of TRST_N, and the 80 ns before CODE and
DONE are read, come from it. The 100 ns reset pulse and the 50 ns of TSTART
setup are the simulated tester's own.

trim_ctrl samples TSTART at E0 only while FUSE_VALID is low, and turns the
replica and comparator on at that edge. E1 only settles them. From E2 to E6
each edge decides one bit, MSB first, and clears the bit under test when CMP
is high, that is when the replica carries more than I_TRIM. DONE rises at E6,
and the replica and comparator turn off at the same edge. FUSE_VALID high
ends a search at once. A TSTART still high at E7 or later starts a new
search, which clears DONE. With TSTART low no flip-flop depends on FUSE or
FUSE_VALID, so both may change at any time after DONE.

ITRIM must be at its full 6.00 mA by E1, because the MSB is decided at E2 and
the comparator decides within 50 ns of a step (doc/design_benches.rst,
section 6). During the search the pin sits near VCC while the replica and
I_TRIM are close. While the replica carries more than I_TRIM, XMNAS in pa_cmp
sources the excess and the pin falls to 0.73 V at tt and 0.79 V at fast_hot.
While I_TRIM is 30% above the replica current the pin rises to 1.57 V at
fast_hot, hence the 1.6 V of compliance. ITRIM must not be forced while the replica is off,
because only a 2 um PMOS then ties the pin to VCC. A tester that forced it
50 ns before E0 and held it 50 ns after E6 lifted the pin to 1.79 and
1.67 V at tt and to 1.80 and 1.74 V at fast_hot, above the model card's
1.6 V. The simulated tester now ramps ITRIM up from E0 and down from E6,
both in 10 ns. The pin then stays at VCC before E0, reaches 1.54 V (tt) and
1.52 V (fast_hot) during the search, and rises to 1.52 V (tt) and 1.66 V
(fast_hot) for a few nanoseconds as the replica turns off at E6 while I_TRIM
ramps down (search deck of the model bench at tt and fast_hot with the pin
saved, extracted core, run once and not kept). A faster release lowers that peak.

The DAC subtracts half an LSB while the search runs, so the search ends on the
code nearest to the target instead of the largest code below it. The fuse bank
that drives FUSE[4:0] lies outside the macro, and in the benches the tester
latches CODE and drives FUSE in its place. In the field FUSE_VALID is high
from power-up, so the fused code drives the DAC, the replica and comparator
stay off and TSTART is ignored.

7. Layout
=========

The output pair with its neutralization dummies and replica (pa_out), the
bias mirror (pa_bias) and the trim DAC (pa_dac) are drawn with the kit's
PCells by layout/draw.py. Each passes DRC, LVS and extraction in its own
configuration (signoff/pa_out.toml, pa_bias.toml, pa_dac.toml), and its
extracted netlist, capacitance only and with parallel fingers merged, takes
its schematic's place in every bench. The transformers, inductors, the
driver, the comparator and the logic stay outside the drawn core. The
inductance and resistance of the drawn output array's buses, collector via
stacks and emitter straps, which extraction does not give, are estimated
from its geometry in ip/henspan.sp (doc/layout.rst, section 4.4). The table
below gives the blocks' sizes.

.. list-table:: Drawn blocks
   :header-rows: 1

   * - Block
     - Size (um)
     - Contents
   * - pa_out
     - 219.0 x 33.8
     - 28 pair cells, one a column at a pitch of 6.51 um, each column holding
       its two actives between their dummies in four device rows. 21 cells
       of the output and 7 of the replica interleaved. Collector buses on
       TopMetal2 over the devices, on the edge that faces pa_onet
   * - pa_dac
     - 415 x 227
     - 5-bit unit-source array with dummies, half-LSB cell and switches
   * - pa_bias
     - 201 x 51
     - Diode-connected reference of 7 output units and the driver's reference

The picture below is drawn by ``make snapshot`` from the layout scripts'
GDS, pa_out above pa_bias and pa_dac.

.. image:: henspan_core.png

8. Verification status
======================

Every row of the specification is built and runs in CI (``.ci/run``, which
runs ``signoff run`` on every configuration in signoff/). In the CI run of
revision 6b06b56 every locked row is met at the five corners and every
crossing row at the four crossings. pa_out, pa_bias, pa_dac and the
crossings end SIGNOFF PASS. henspan.toml ends SIGNOFF OPEN, because one
planted fault is not caught and is listed in signoff/pending. CI prints that
list, which also holds the project's own open items, each with its figure
and reason. The list below gives what it holds.

* The planted fault onet_series_in_nh, the output network's series inductor
  entered in nH, is not caught. The model's S21 at 52 GHz stays above the
  10 dB of its row under it, because the network's Q resistor carries the
  signal. No circuit fault that moves a model figure past its row is caught
  at present.
* The stretch row of group delay, which the model misses at every corner
  (section 5).
* Budget rows, where the built circuit departs from the plan's budgets
  without missing a row of the specification: the DC impedance of VB_OUT,
  the bias blocks' current, the split of gain between the stages, the Iq
  step as the replica turns off, the least Vce of the output pair at the top
  power step, and the replica ratio's random error. The impedance of
  VB_OUT, the bias current, the gain split and the Iq step were measured
  before the output array was redrawn, and not again.
* tool_netlist_label, because signoff labels the rows of henspan.toml and
  crossings.toml as measured on the schematic while pa_out, pa_bias and
  pa_dac are simulated as extracted netlists.

Three planted faults are caught: driver DC blocks entered in nm
(main_gain_tt), a search without its settling cycle (the logic bench), and a
DAC switch wired to the dump bus in the layout (LVS of pa_dac).

``make touchstone`` writes the macro's three-port S-parameters at the five
corners to build/touchstone/henspan_CORNER.s3p (RFIN_P, RFIN_N and RFOUT,
each referred to 50 ohm) from the sp bench. The files are generated and not
kept in the repository.

The curves of sections 4 and 5 are drawn by doc/plots.py from the run
folders of the same ``signoff run``: S21 and the power sweep from the sp and
pa benches, AM-AM, AM-PM and group delay from the model bench beside the pa
bench's steps, and the Iq histogram from the trim bench.
