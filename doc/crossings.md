# Runs at the crossings of the ranges

The four sign-off corners pair slow transistors with low supply and fast transistors with high supply, and the passives follow the transistors. The specification's ranges are 1.08 to 1.32 V and −40 to 85 C, so a block that depends on supply, temperature or the ratio of passives to transistors in another way can be worst at a crossing that CI never runs. We run each block's shortest bench once at five such corners. The comparator is shown by decision, and the sampler, array, drivers and timing by convert.

| Corner | Transistors | Supply | Temperature | Resistors, capacitors, HBT |
|---|---|---|---|---|
| ff_1p08V_85C | ff | 1.08 V | 85 C | bcs |
| ff_1p32V_m40C | ff | 1.32 V | −40 C | bcs |
| ss_1p32V_85C | ss | 1.32 V | 85 C | wcs |
| ff_1p32V_85C_wcs | ff | 1.32 V | 85 C | wcs |
| ss_1p08V_m40C_bcs | ss | 1.08 V | −40 C | bcs |

In the first three the passives follow the transistors as in sign-off (bcs with ff, wcs with ss), and VREF is 1.0 V at every corner. The corners live in crossings/runsar_crossings.toml, which includes signoff/runsar.toml, so cells, benches and [spice] are shared and only the corners, the test-mode window bench and two rows are added. It sits outside signoff/ because `make signoff` runs every configuration there.

## Running

```sh
make crossings
```

The target builds the controller image if needed and runs, one bench at one corner each: decision and convert at the five crossings, the test-mode window at TC = 0 and 255 at ss_1p08V_m40C and ff_1p32V_85C, and a five-sample mismatch run of convert at typical. Each run writes build/crossings/NAME.log and its run folder build/crossings/NAME/. The target fails when any run fails or misses a row, after all of them have finished. The mismatch run simulates two samples at once and the others one each, with at most three runs going, so no more than four simulations share the machine. We expect the whole target to take about half an hour on an idle machine, most of it in the convert runs (about 8 minutes each at the sign-off corners).

A subset is run by naming it, for example:

```sh
make crossings CROSSING_RUNS="decision.ff_1p08V_85C testmode_window.ss_1p08V_m40C.255"
```

which is the same as

```sh
signoff sim crossings/runsar_crossings.toml testmode_window --corner ss_1p08V_m40C --at tc=255 --samples 0 -j 1 --out build/crossings/testmode_window.ss_1p08V_m40C.255
```

Note that `--corner` replaces every row's corners. The stretch row decision_time_slow is therefore printed at each crossing, and the typical-only and fast-only current rows of convert are judged there too. A miss of a current row fails the run and is recorded, although the specification states those rows at their own corners. `--samples 0` keeps the mismatch row out of the corner runs.

The mismatch run is `signoff sim crossings/runsar_crossings.toml convert --corner tt_1p20V_27C --samples 5 -j 2`, one nominal run and five fixed-seed samples. We do not use `signoff sim signoff/runsar.toml convert --samples 5` for it, because without `--corner` that command runs convert at all four sign-off corners as well, and no row of signoff/runsar.toml judges the samples of convert. The crossings configuration adds the row conversion_mismatch (samples = 5, at most 3 LSB) so that every sample is judged.

## Test-mode window

In test mode the DAC takes the whole test code at once, so the top plates move by the full distance between the input and the code's level in one step (design review R5). The datasheet limits the test-mode input to within 1.0 V of the trip point of the code under test, and the trip of code TC is at (TC − 128)·LSB. The window edges that lie inside full scale are the extreme cases:

| TC | Trip | Input at the window edge |
|---|---|---|
| 255 | +992.2 mV | trip − 1.0 V = −7.8 mV |
| 0 | −1000 mV | trip + 1.0 V = 0 V |

benches/testmode_window.sp is the testmode deck with TM driven by a PWL. PD is released at 104 ns and the first frame is a test frame. The controller registers TM at the c10 edge that ends the frame (about 709 ns), so TM falls at 677 ns, a quarter period after the c9 edge, and the second frame is a normal conversion of the same DC input. `.param tc` sets the code, and `.param vin` defaults to the window edge above. Either can be set for a run with `--at tc=0` or `--at vin=0.3`. The override wins over the deck's own `.param` line, and a parameter derived from it follows. We checked this on a probe deck with the same two `.param` lines, where `--at code=255` and `--at code=0` gave −7.8 mV and 0 V on a source set to vin, and `--at code=0 --at vin=0.3` gave 0.3 V. The post also fails when the code on the DAC lines in the test frame differs from SIGNOFF_TC.

runsar/testmode_window.py prints:

| Figure | Meaning |
|---|---|
| test_code | code on the DAC lines 1.5 clock periods after the test frame's sampling instant |
| test_cmp | CMP at the same instant (1 when the input lies above the code's level) |
| topp_max_v, topp_min_v, topn_max_v, topn_min_v | extremes of each top plate from the test frame's sampling instant to the normal frame's |
| top_max_v, top_min_v | the same over both plates |
| top_excess_v | how far the plates go past VDDA or VSS, negative when they stay inside |
| vin_mv | differential input at the normal frame's sampling instant |
| code, ideal, code_error_lsb | the normal frame's CODE at its DONE, floor(Vin/LSB) + 128, and their difference |

The extremes run up to the next sampling instant rather than the end of the test frame because the high plate peaks as the top switches close, 30 to 45 mV above its level during the frame. The post fails when there are fewer than two sampling instants, when DONE comes in the test frame (TM was not taken), or when there is not exactly one DONE within ten periods after the normal frame's sampling instant. The row testmode_window holds code_error_lsb to at most 3 LSB.

## Results

Every figure below is from one run of

```sh
make crossings CROSSING_JOBS=2 CROSSING_RUNS="decision.ff_1p08V_85C decision.ff_1p32V_m40C decision.ss_1p32V_85C decision.ff_1p32V_85C_wcs decision.ss_1p08V_m40C_bcs testmode_window.ss_1p08V_m40C.0 testmode_window.ss_1p08V_m40C.255 testmode_window.ff_1p32V_85C.0 testmode_window.ff_1p32V_85C.255"
```

on commit 604b598 with uncommitted changes. The uncommitted changes included edits to benches/decision.sp and runsar/decision.py (replica input fingers for the operating-point figures) and the files of these runs themselves. All figures are on the schematics with estimated wire loads. Run times are the wall-clock times of each run folder, with two of our runs and up to four other simulations on the machine.

### Comparator: decision

The limit is at most 3 ns from the clock edge to the SR latch output at 1 mV. For reference, the worst sign-off corner is ss_1p08V_m40C at 1.57 ns (README).

| Corner | Decision time | Rising | Falling | Comparator current | V_DS/V_ov, outputs 50 mV apart | V_DS/V_ov, outputs 1 mV apart | Run time | Result |
|---|---|---|---|---|---|---|---|---|
| ff_1p08V_85C | 0.968 ns | 0.968 ns | 0.903 ns | 6.89 µA | 0.161 | 0.403 | 36 s | met |
| ff_1p32V_m40C | 0.638 ns | 0.638 ns | 0.608 ns | 7.04 µA | 0.236 | 2.083 | 45 s | met |
| ss_1p32V_85C | 0.998 ns | 0.998 ns | 0.960 ns | 6.63 µA | 0.235 | 0.782 | 39 s | met |
| ff_1p32V_85C_wcs | 0.736 ns | 0.736 ns | 0.704 ns | 8.31 µA | 0.313 | 0.684 | 39 s | met |
| ss_1p08V_m40C_bcs | 1.565 ns | 1.565 ns | 1.503 ns | 4.80 µA | 0.044 | 1.458 | 37 s | met |

The slowest crossing is ss_1p08V_m40C_bcs at 1.565 ns, about the same as ss_1p08V_m40C, and it is the only one that misses the 1.5 ns stretch goal.

### Sampler, array, drivers and timing: convert

Not yet run. These runs wait for the reference drivers that are being changed, and will be made with `make crossings`.

| Corner | Worst code error (at most 3 LSB) | CMP mismatches | MSB drift | VDDA + VREF converting | Power-down current | Result |
|---|---|---|---|---|---|---|
| ff_1p08V_85C | not yet run | | | | | |
| ff_1p32V_m40C | not yet run | | | | | |
| ss_1p32V_85C | not yet run | | | | | |
| ff_1p32V_85C_wcs | not yet run | | | | | |
| ss_1p08V_m40C_bcs | not yet run | | | | | |

### Test-mode window

The top plates should stay within the rails plus about 0.15 V, and the normal frame after the test frame must be within 3 LSB.

| Corner | TC | Vin | DAC code seen | CMP | High plate max | Low plate min | Past a rail | Normal frame CODE / ideal | Error | Run time | Result |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_1p08V_m40C | 255 | −7.8 mV | 255 | 0 | 1.210 V (TOPP) | 0.207 V (TOPN) | 0.130 V above VDDA | 127 / 127 | 0 LSB | 156 s | met |
| ss_1p08V_m40C | 0 | 0 V | 0 | 1 | 1.211 V (TOPN) | 0.208 V (TOPP) | 0.131 V above VDDA | 127 / 128 | 1 LSB | 157 s | met |
| ff_1p32V_85C | 255 | −7.8 mV | 255 | 0 | 1.221 V (TOPP) | 0.199 V (TOPN) | inside, 0.099 V below VDDA | 127 / 127 | 0 LSB | 138 s | met |
| ff_1p32V_85C | 0 | 0 V | 0 | 1 | 1.222 V (TOPN) | 0.199 V (TOPP) | inside, 0.098 V below VDDA | 127 / 128 | 1 LSB | 158 s | met |

The high plate's minimum and the low plate's maximum lie between 0.65 and 0.75 V, around VCM, in every run. During the test frame the high plate sits at 1.178 V at ss_1p08V_m40C and 1.177 V at ff_1p32V_85C, which is the VCM + α·VREF/2 of R5, and peaks 32 to 45 mV higher as the top switches close. The low plate dips 19 to 33 mV below its level of 0.23 V about 20 ns into the frame. At ss_1p08V_m40C the high plate is 0.10 V above VDDA for the 335 ns of the test frame and 0.13 V at the peak, inside the 0.15 V allowance but close to it. At 0 V input the normal frame gives 127 against the ideal 128. The input lies exactly on the 127/128 transition, so either code is correct there.

### Mismatch: convert at typical, five samples

Not yet run, for the same reason as the convert crossings.

| Sample | Worst code error (at most 3 LSB) | Result |
|---|---|---|
| nominal | not yet run | |
| 1 to 5 | not yet run | |
