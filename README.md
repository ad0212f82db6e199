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

RESULTS_TABLE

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

`.ci/run` installs what the build needs, builds the logic from source and runs `make test`.

## Layout of the repository

The table below lists where each part is kept.

| Folder | Contents |
|---|---|
| ip/ | One SPICE subcircuit a block, the top level henspan.sp and the logic's cell ring |
| rtl/ | trim_ctrl.sv, the search logic |
| logic/ | Synthesis of the logic to kit cells for DC and AC benches |
| benches/ | The sign-off benches (plain ngspice decks) and the tester harness |
| benches/design/ | Block design benches without locked rows |
| henspan/ | Measurement code (S-parameters, K, power, PAE) and the sp bench command |
| tests/ | Unit tests of the measurement code, and the logic bench |
| signoff/ | Configuration, locked limits and the pending list |
| doc/ | Datasheet, design review and failures |
