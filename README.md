# henspan

henspan is a hard macro for IHP SG13G2: a two-stage differential power amplifier that holds at least
10 dB of gain from 42 to 62 GHz at 1.1 to 1.3 V and 0 to 85 C. It is the transmit stage of a mm-wave
medical screening imager. Both stages are capacitively neutralized common-emitter npn13G2 pairs. The
interstage and the output network are inductively coupled resonators, each turned by a Norton
transformation into one transformer and one series inductor, which widens the gain-bandwidth product
enough for the 38% fractional band without an oversized driver ("A 40-67 GHz Power Amplifier with
13dBm PSAT and 16% PAE in 28nm CMOS LP", Sections III and IV). The output stage runs in class AB, and
its quiescent current is set on every die by a production trim: a 5-bit current-steering DAC in the
bias mirror, a current comparator on a replica of the output stage, and a successive-approximation
search clocked by the tester.

```
                 VCC (centre tap)                 VCC (centre tap)
                      |                                |
 RFIN_P --+--[pa_drv]==[pa_ist]==+==[pa_out]===========[pa_onet]--- RFOUT, 50 ohm
 RFIN_N --+   neutralized  xfmr+L2s  | neutralized pair   xfmr+L2s, pad
               pair, class A         | class AB, replica
                 ^ VB_DRV    VB_OUT ^                         | REP
                 |                  |                         v
 IREF ----->[pa_bias]<--I_DAC--[pa_dac]<--CODE--[trim_ctrl]<--CMP--[pa_cmp]<---- ITRIM
                                                 ^ TCLK TRST_N TSTART FUSE[4:0] FUSE_VALID
```

## Results

Every figure below comes from the schematic (no block is drawn yet) and was made by
`signoff run signoff/henspan.toml`, the run that CI makes, at the five corners of the specification
(tt; ss at 1.1 V and 0 and 85 C; ff at 1.3 V and 0 and 85 C), with twenty mismatch samples a corner
for the trim rows. "Worst" is the worst corner or sample.

| Row | Limit | tt | Worst | Where |
|---|---|---|---|---|
| Whole circuit, trimmed by its own search, gain of a 52 GHz tone | 10 dB or more | 17.35 dB | 13.07 dB | slow_hot |
| S21 at 42 / 52 / 62 GHz | 10 dB or more | 17.0 / 17.7 / 16.6 dB | 14.1 / 13.2 / 11.6 dB | slow_hot |
| Peak S21 less lowest S21, 42 to 62 GHz | 3 dB or less | 1.40 dB | 2.64 dB | slow_hot |
| Least Rollett K, 1 to 110 GHz | above 1 | 133 | 109 | slow_cold |
| Greatest abs(Delta), 1 to 110 GHz | below 1 | 0.988 | 0.988 | all |
| Saturated output power at 52 GHz (transient) | 8 dBm or more | 13.0 dBm | 10.6 dBm | slow_hot |
| Peak PAE at 52 GHz | 9% or more | 18.6% | 13.1% | slow_hot |
| Trimmed Iq error against 18 mA, 100 samples | 6% or less | 0.09% (nominal) | 4.22% | fast_hot sample 14 |
| Iq before trim at mid code, 100 samples | printed | 19.06 mA (nominal) | 17.0 to 21.1 mA | all |
| Quiescent power after trim | 75 mW or less | 38.8 mW | | tt only |
| Peak Vce of the output pair at 1.3 V | reported | | 2.73 V | fast_cold |
| Kicked ringing 1 ns after a kick, common and differential mode | 0.5 or less (own row) | 0.0013 | 0.072 | fast_cold |
| Trim logic bench failures, Icarus and Verilator; unknowns after reset | 0 | 0; 0 | | |
| Logic through the stock OpenROAD flow: routing violations; worst slack at the slow and fast library corners, 5% derate | 0; 0 ns or more | 0; 1.04 ns; 0.147 ns | | |

Two planted faults are caught: output neutralization capacitors tied to their own base
(tests/faults/neutralization_same_side.patch, fails k_min) and a search without its settling cycle
(tests/faults/no_settle_cycle.patch, fails the logic bench). The model, the drawn core and the other
two faults are not built yet. They and every figure that misses its target are listed in
signoff/pending, which CI prints. The datasheet is doc/datasheet.rst, the review findings are in doc/design_review.rst and the design
failures met so far in doc/failures.rst.

## Sign-off

The project needs `signoff`, the sign-off command installed on the build machines, and is judged by
it alone: `signoff run` ends on one verdict line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that every failing item is on the pending list, signoff/pending, which CI prints with the
figure and the reason of each. The locked rows of the specification are in
signoff/henspan.limits.toml, an exact copy of the locked file, included by signoff/henspan.toml.

## Commands

The benches at the typical corner, each printing its figures:

    make typical

The tests: the Python unit tests, then `signoff run` on every configuration in signoff/:

    make test

The block design benches of benches/design at the five corners, whose figures are recorded in
doc/design_benches.rst:

    make design

`.ci/run` installs what the build needs, builds the logic from source and runs `make test`.

## Layout of the repository

The table below lists where each part is kept.

| Folder | Contents |
|---|---|
| ip/ | One SPICE subcircuit a block, the top level henspan.sp and the logic's cell ring |
| rtl/ | trim_ctrl.sv, the search logic |
| logic/ | Synthesis of the logic to kit cells for DC and AC benches |
| flow/ | The logic through the kit's stock OpenROAD flow, and its slack per corner |
| benches/ | The sign-off benches (plain ngspice decks) and the tester harness |
| benches/design/ | Block design benches without locked rows |
| henspan/ | Measurement code (S-parameters, K, power, PAE) and the two-phase bench command |
| tests/ | Unit tests of the measurement code, and the logic bench |
| signoff/ | Configuration, locked limits and the pending list |
| doc/ | Datasheet, design review and failures |
