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

Every figure below was made by `signoff run signoff/henspan.toml` in the CI run of revision 6b06b56
(doc/design_review.rst, section 4), which printed the same figures as that of 4c93b12, on the
extracted netlists of the drawn pa_out, pa_bias and pa_dac (merged fingers, capacitance only) with
the other blocks as schematics (their transformers and inductors stay lumped), and with the bus,
collector-via and strap estimates of the drawn output array in ip/henspan.sp. signoff labels these
rows "on the schematic" because the undrawn blocks are schematics (signoff/pending, row
tool_netlist_label). The corners are tt; ss at 1.1 V and 0 and 85 C;
ff at 1.3 V and 0 and 85 C, with twenty mismatch samples a corner for the trim rows. "Worst" is the
worst corner or sample. Rows marked model come from the Python model (henspan/model.py) fed by the
block runs of the same run, the others from the transistors.

The output array was redrawn in four rows with its collector edge facing the output network
(doc/layout.rst, section 4), and both networks were re-centred on its extraction. Every locked row
is met at the five corners and every crossing row at the four crossings.

| Row | Limit | tt | Worst | Where |
|---|---|---|---|---|
| Whole circuit, trimmed by its own search, gain of a 52 GHz tone | 10 dB or more | 20.45 dB | 15.93 dB | slow_hot |
| S21 at 42 GHz | 10 dB or more | 22.34 dB | 17.95 dB | slow_hot |
| S21 at 52 GHz | 10 dB or more | 21.58 dB | 16.35 dB | slow_hot |
| S21 at 62 GHz | 10 dB or more | 21.03 dB | 15.52 dB | slow_hot |
| Peak S21 less lowest S21, 42 to 62 GHz | 3 dB or less | 1.57 dB | 2.44 dB | slow_hot |
| Least Rollett K, 1 to 110 GHz | above 1 | 69 | 47 | fast_cold |
| Greatest abs(Delta), 1 to 110 GHz | below 1 | 0.988 | 0.988 | all |
| Saturated output power at 52 GHz (transient) | 8 dBm or more | 11.99 dBm | 9.77 dBm | slow_hot |
| Peak PAE at 52 GHz | 9% or more | 12.74% | 9.13% | slow_hot |
| Trimmed Iq error against 18 mA, searched at each corner, 100 samples | 6% or less | 3.65% (worst at tt) | 4.62% | slow_cold |
| Iq before trim at mid code, 100 samples | printed | 18.10 to 19.38 mA | 16.75 to 20.72 mA | all |
| Quiescent power after trim | 75 mW or less | 41.5 mW | | tt only |
| Peak Vce of the output pair at 1.3 V | reported | | 2.28 V | fast_cold |
| Kicked ringing, late against early (own row) | 0.5 or less | 0.0027 | 0.0056 | fast_cold |
| Model against transistors, Psat at 52 GHz, magnitude of the difference (model) | 0.5 dB or less | 0.06 dB | 0.08 dB | slow_hot |
| Model, cascade of the block runs, S21 at 52 GHz (model, own row) | 10 dB or more | 21.59 dB | | tt only |
| Model, stepped imaging chirp, AM-PM at 1 dB compression (model) | 5 deg or less (stretch) | 1.29 deg | 1.48 deg | slow_hot |
| Model, stepped imaging chirp, group delay greatest less least, 46 to 60 GHz (model) | 5 ps or less (stretch) | 8.77 ps (missed) | 10.45 ps (missed) | fast_hot |
| Trim logic bench failures; unknowns after reset | 0 | 0; 0 | | |
| Logic through the stock OpenROAD flow: routing violations; worst slack slow and fast, 5% derate | 0; 0 ns or more | 0; 1.04 ns; 0.147 ns | | |

At the four crossings of the ranges (`signoff run signoff/crossings.toml` in the same CI run, on the
same netlists) S21 stays at 14.66 dB or more at 42, 52 and 62 GHz, flatness at 2.75 dB or less (slow
transistors with fast passives), K above 38 and the kicked ringing below 0.0025.

Three planted faults are caught: driver DC-blocking capacitors entered in nm
(tests/faults/dc_block_in_nm.patch, fails main_gain_tt), a search without its settling cycle
(tests/faults/no_settle_cycle.patch, fails the logic bench) and a DAC switch wired to the dump bus in
the layout (tests/faults/dac_switch_on_dump.patch, fails LVS in signoff/pa_dac.toml). The output
network's series inductor entered in nH (tests/faults/onet_series_in_nh.patch) no longer fails the
model's row model_gain_tt on the re-centred network and is listed as a miss in signoff/pending, so
henspan.toml ends SIGNOFF OPEN. pa_out, pa_bias and pa_dac pass DRC, LVS and their own rows
(signoff/pa_out.toml, pa_bias.toml, pa_dac.toml), and their extracted netlists replace their
schematics in every bench (doc/layout.rst, doc/henspan_core.png). Every item still open is listed in
signoff/pending, which CI prints. The datasheet is doc/datasheet.rst. The review findings are in
doc/design_review.rst and the design failures met so far in doc/failures.rst.

## Sign-off

The project needs `signoff`, the sign-off command installed on the build machines, and is judged by
it alone: `signoff run` ends on one verdict line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that every failing item is on the pending list, signoff/pending, which CI prints with the
figure and the reason of each. The locked rows of the specification are in
signoff/henspan.limits.toml, an exact copy of the locked file, included by signoff/henspan.toml.

## Commands

The seven sign-off benches at the typical corner, side by side in one `signoff sim` call:

    make typical

It prints one line of figures for each bench (for trim, the spread over its twenty mismatch samples
and then the nominal run), then one line for each row of the specification with its value at tt and
whether it is met, and ends with "Not a sign-off". In the CI run of revision 69d23f8 recorded in
doc/design_review.rst (section 4), with eight runs on eight cores, no run at the five corners took
more than 5 minutes (whole) and no trim sample more than 77 s.

The drawn blocks (build/gds) and their merged extracted netlists (build/merged), which `make signoff`
builds first:

    make layout merged

The tests: the Python unit tests, then `signoff run` on every configuration in signoff/:

    make test

The block design benches of benches/design at the five corners, whose figures are recorded in
doc/design_benches.rst:

    make design

Each block's shortest design bench at the four crossings (doc/design_benches.rst, section 9), and the
trim rerun with the host reference 5% low and high at slow_cold and fast_hot:

    make design-crossings
    make trim-iref

Psat with the top power step held for 25 ns, so that the output array reaches its temperature
(doc/design_benches.rst, section 10), and Touchstone files of the macro at the five corners in
build/touchstone (generated, not kept):

    make psat-settle
    make touchstone

`.ci/run` installs what the build needs, builds the logic from source and runs `make test`.

## Layout of the repository

The table below lists where each part is kept.

| Folder | Contents |
|---|---|
| layout/ | The klayout.db script that draws pa_out, pa_bias and pa_dac, the extracted-finger merge and the core picture |
| ip/ | One SPICE subcircuit a block, the top level henspan.sp and the logic's cell ring |
| rtl/ | trim_ctrl.sv, the search logic |
| logic/ | Synthesis of the logic to kit cells for DC and AC benches |
| flow/ | The logic through the kit's stock OpenROAD flow, and its slack per corner |
| benches/ | The sign-off benches (plain ngspice decks) and the tester harness |
| benches/design/ | Block design benches without locked rows |
| henspan/ | Measurement code (S-parameters, K, power, PAE), the two-phase bench command and the model |
| tests/ | Unit tests of the measurement code and the model, their cases, the logic bench and the planted faults |
| signoff/ | Configuration, locked limits and the pending list |
| doc/ | Datasheet, design review and failures |
