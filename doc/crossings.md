# Runs at the crossings of the ranges

The four sign-off corners pair slow transistors with low supply and fast transistors with high supply, and the passives follow the transistors. The specification's ranges are 1.08 to 1.32 V and −40 to 85 C, so a block that depends on supply, temperature or the ratio of passives to transistors in another way can be worst at a crossing that CI never runs. We run each block's shortest bench once at five such corners. The comparator is shown by decision, and the sampler, array, drivers and timing by convert.

| Corner | Transistors | Supply | Temperature | Resistors, capacitors, HBT |
|---|---|---|---|---|
| ff_1p08V_85C | ff | 1.08 V | 85 C | bcs |
| ff_1p32V_m40C | ff | 1.32 V | −40 C | bcs |
| ss_1p32V_85C | ss | 1.32 V | 85 C | wcs |
| ff_1p32V_85C_wcs | ff | 1.32 V | 85 C | wcs |
| ss_1p08V_m40C_bcs | ss | 1.08 V | −40 C | bcs |

In the first three the passives follow the transistors as in sign-off (bcs with ff, wcs with ss), and VREF is 1.0 V at every corner. The corners live in crossings/runsar_crossings.toml, which includes signoff/runsar.toml, so cells, benches and [spice] are shared and only the corners, the test-mode window bench, the two bootstrap benches and their rows are added. It sits outside signoff/ because `make signoff` runs every configuration there.

Every run below was made before commit e5d9699, with ngspice's time-step tolerance at 1 in the decks that co-simulate the controller. Since then those decks set it to 3. In the CI run on a fresh clone of commit e5d9699 that converted the same codes at the four sign-off corners as the CI run on a fresh clone of commit 3226bb2, with the transistors' other figures within 0.5 % and the top plate's excess within 1.2 mV (doc/failures.md); the crossings were not rerun with it.

## Running

```sh
make crossings
```

The target builds the controller image if needed and runs, one bench at one corner each: decision and convert at the five crossings, the test-mode window at TC = 0 and 255 at ss_1p08V_m40C and ff_1p32V_85C, the stiff-source step at ff_1p32V_85C and tt_1p20V_27C, the bootstrap bench at tt_1p20V_27C, ff_1p32V_85C and ss_1p08V_m40C, and five-sample mismatch runs of convert and midscale at typical. Since commit fcb274d the convert bench also runs the model's block simulations beside its DC run, and midscale searches from a pair of runs at the expected trip in place of a bisection, so a rerun costs about 40 % more for convert and less for midscale. The results below are from the runs named with them. The convert runs at the five crossings and the bootstrap benches are on the present circuits; the decision, test-mode window and mismatch runs are on the earlier benches and were not rerun with the bootstraps (the ten mismatch samples of the model at typical run in CI). Each run writes build/crossings/NAME.log and its run folder build/crossings/NAME/. The target fails when any run fails or misses a row, after all of them have finished. The mismatch runs simulate two samples at once and the others one each, with at most three runs going. A midscale search starts with both ends of its bisection at once, so up to eight simulations share the machine for a few minutes, and four or five after that. In the recorded runs, on a machine shared with other simulations, a convert run took about 15 minutes, a decision run under a minute, a test-mode window run 2.5 minutes, and the midscale mismatch run about 25 minutes with all six of its searches at once (-j 6).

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

## Bootstrapped gates

Each side's bottom-plate NMOS halves take their gate from one bootstrap. Two short benches look at the bootstraps outside CI.

### Stiff-source step

benches/boost_step.sp is the convert deck cut to three conversions, with 50 Ω in place of 1 kΩ on each input and PD released at 104 ns. The input starts at the centre of code 0, steps to the centre of code 255 in the first conversion's hold phase, and steps back in the second's. A conversion at code 0 leaves every P plate at VSS, so the second frame starts tracking with the P plates at the rail opposite VINP (0.998 V), and the code 255 conversion does the same to the N side for the third frame. This is the case of design review R18. A stiff source makes it worse, because the input does not sag while it charges the plates, so the boosted gate can run ahead of them.

runsar/boost_step.py prints each conversion's code and ideal code, code_error_lsb, and the boosted-device figures of the convert bench (boost_gs_DEVICE_v, boost_gd_DEVICE_v and their largest, boost_stress_v), and it refuses a run whose inputs are not at codes 0, 255 and 0. The row boost_step_stress holds boost_stress_v to at most 1.5 V at ff_1p32V_85C, and boost_step_codes holds code_error_lsb to the conversion row's 3 LSB there.

### Bootstrap supply and gate drive

benches/bootstrap.sp joins the timing block, sampler, array, drivers and both bootstraps as runsar_core does, with the same wire loads, but leaves out the comparator and puts the bootstraps on their own 1 Ω supply (VBOOT). Sources stand in for the controller. SAMPLE is high for four periods and low for eight, FIRE is its complement, and both change 0.5 ns after a rising CLK edge. The first sampling instant is the seventh rising edge after PD release, as in the controller. The DAC is held at code 254, which is where the search ends for this input, so the top plates stay near VCM while the drivers are on. The input is the centre of code 254 (VINP 0.994 V, VINN 6 mV) through 1 kΩ. PD is released at 600 ns and four frames follow.

| Figure | Meaning | Row |
|---|---|---|
| bootstrap_current_ua | VBOOT current averaged from the first to the fourth sampling instant (three frames) | bootstrap_current, at most 1 µA at tt_1p20V_27C |
| bootstrap_powerdown_ua | VBOOT current in power-down with the clock running, averaged over the nine clock periods that end 10 ns before PD release | bootstrap_powerdown, at most 0.1 µA at ff_1p32V_85C |
| boost_vgs_v | boosted gate minus its input 1 ns before each sampling instant, the least over the four instants and both sides | boost_vgs, at least 0.95 V at ss_1p08V_m40C |
| boost_release_ns | least time from a boosted gate falling through a tenth of VDDA to DRIVE rising, as convert measures it | none |

The bootstrap's budget is 0.2 pC a side a conversion, which is 0.8 µA for both sides at 2 MS/s, and the row holds them to the rounded 1 µA. The power-down current is a few picoamperes at slow and cold, so the bench lists bootstrap_powerdown_ua in as_printed.

## Transitions away from mid-scale

The midscale row judges only the MSB decision at mid-scale, and the agreement row's 1 LSB is coarser than the static errors that matter, so the transitions bench measures the converter's own transitions on transistors. It searches ten of them at once: 1/2, 31/32, 63/64, 64/65, 95/96, 127/128, 159/160, 191/192, 223/224 and 254/255. Between them every bit decides against both outcomes of the bits above it. Each transition has its own bisection (runsar/trips.py) within ±2 LSB of its ideal input, (k + 1 − 128)·LSB, down to 0.05 LSB, judged on the whole code of a frame: a code of k + 1 or more puts the input above the transition.

benches/transitions.sp is the testmode deck in normal mode with one input a frame. A run converts the current point of every open search in turn from PD release, and the input steps about 160 ns after each sampling instant, while the bottom plates are off the input. The first frame repeats the run's last point and is discarded, so every judged frame follows a whole frame at another input, as in continuous conversion: its bottom plates start tracking from that frame's last trial levels and its SR latch holds that frame's last decision. Neighbours in the order sit far apart, so every judged frame tracks a large step. Each round's points go to at most two runs at once. The post refuses a run in which a frame's input was not steady while tracking, a frame has other than eight LATCH edges, or a DONE or sampling instant is missing.

```sh
make transitions
```

runs `signoff sim crossings/runsar_crossings.toml transitions --corner CORNER --samples 0 -j 1` at tt_1p20V_27C and ss_1p08V_m40C and writes a table per corner to build/transitions/CORNER/spec/transitions/CORNER/transitions.md. The row transition_error holds the worst error to 0.25 LSB at those two corners. It is not part of CI, because a corner costs about 80 CPU-minutes.

## Results

The runs below were made with `make crossings`, a few runs at a time by naming them in CROSSING_RUNS, or with the `signoff sim` line that the target prints for a run. Each table names the commit that was checked out when its runs started. The comparator is its extracted layout from commit 605e774 on, and its schematic before that, as the table says. Every other block is a schematic with estimated wire loads.

### Final circuits of the drive-and-top work

Commit 314113e, the matched drivers with their NORs on VREF and buffered code lines, and the NMOS top switches on their own bootstrap. Of the crossing runs only these were made on it, one command each, on a machine shared with a CI run and the transitions bench. The tables further down are from the earlier circuits named with them, and `make crossings` as a whole was not rerun on these circuits.

| Run | Result |
|---|---|
| `signoff sim crossings/runsar_crossings.toml convert --corner ff_1p08V_85C --samples 0 -j 1` | every code exact (170, 1, 254, 83, 128, 40, 213, 127), model_error_lsb 0, model SNDR 48.71 dB, HD3 −73.9 dBc, Δτ 0.40 ns, top_excess_v 0.085 V (TOPN in the +FS frame; TOPP 0.083 V in the −FS frame), boost_stress_v 1.276 V, boost_release_ns 0.87, 11.52 µA converting, 0.399 µA in power-down, 651 s of CPU; every row met |
| `signoff sim crossings/runsar_crossings.toml hold --corner ff_1p08V_85C --samples 0 -j 1` | hold_drift_lsb 0.010 (1.24 LSB on the circuits of commit c95ae92), top_release_ns 1.23, highest top plate 1.220 V |
| `signoff sim crossings/runsar_crossings.toml testmode_window --corner ss_1p08V_m40C --at tc=255 --samples 0 -j 1` | DAC 255, CMP 0, high plate 1.277 V, 0.197 V above VDDA, past the 0.15 V of design review R5 (1.205 V on commit 605e774); the normal frame read 126 for −7.8 mV, on the 126/127 transition; row met (pending testmode_window_overshoot) |
| the same at `--at tc=0` | DAC 0, CMP 1, high plate 1.278 V, 0.198 V above VDDA (1.207 V before); the normal frame read 127 for 0 V, on the 127/128 transition; row met (pending testmode_window_overshoot) |
On commit c95ae92 the same convert run read 169, 3, 252, 84, 128, 41, 212 and 127, 2 LSB toward mid-scale at full scale, with model_error_lsb 3 and a model SNDR of 46.24 dB. The leak of the former top switches caused the model's part of that, and the comparator's kick through the drivers the transistors' part (doc/failures.md).

### Transitions

Commit 314113e, `signoff sim crossings/runsar_crossings.toml transitions --corner CORNER --samples 0 -j 1`, the two corners at once, each on two cores of its own, while a CI run had four others. Errors are the centre of each final bracket against the ideal input, in LSB.

| Transition | tt_1p20V_27C | Bracket | ss_1p08V_m40C | Bracket |
|---|---|---|---|---|
| 1/2 | +0.212 | +0.195 to +0.229 | +0.225 | +0.208 to +0.242 |
| 31/32 | +0.162 | +0.147 to +0.178 | +0.150 | +0.125 to +0.175 |
| 63/64 | +0.121 | +0.096 to +0.146 | +0.100 | +0.075 to +0.125 |
| 64/65 | +0.119 | +0.094 to +0.144 | +0.100 | +0.075 to +0.125 |
| 95/96 | +0.050 | +0.025 to +0.075 | +0.050 | +0.025 to +0.075 |
| 127/128 | +0.050 | +0.025 to +0.075 | +0.050 | +0.025 to +0.075 |
| 159/160 | 0.000 | −0.025 to +0.025 | 0.000 | −0.025 to +0.025 |
| 191/192 | −0.045 | −0.065 to −0.025 | −0.100 | −0.125 to −0.075 |
| 223/224 | −0.119 | −0.137 to −0.100 | −0.150 | −0.175 to −0.125 |
| 254/255 | −0.136 | −0.158 to −0.114 | −0.150 | −0.175 to −0.125 |
| Runs, CPU | 8 runs, 3943 s | | 11 runs, 4300 s | |

Every transition is within 0.25 LSB at both corners, and the row transition_error is met at typical (0.212 LSB). At ss_1p08V_m40C it is met too (0.225 LSB). The errors grow toward both ends with opposite signs, as the comparator's kick through the pull-ups of one side and the pull-downs of the other predicts, and the scratch trip bench of doc/failures.md gave about 0.2 LSB at the ends at every corner. On the circuits of commit c95ae92 the same bench at typical gave +0.358 LSB at 1/2, about +0.33 LSB at 31/32, 63/64 and 64/65, +0.29 at 95/96 and −0.26 at 254/255, so seven of the ten were more than 0.25 LSB off, and the run at ss_1p08V_m40C stopped with 'timestep too small' in its third round.

### Comparator: decision

Extracted comparator, commit fd0dd01, `make crossings CROSSING_JOBS=2 CROSSING_RUNS="decision.ff_1p08V_85C decision.ff_1p32V_m40C decision.ss_1p32V_85C decision.ff_1p32V_85C_wcs decision.ss_1p08V_m40C_bcs"`. The limit is 3 ns from the clock edge to the SR latch output at 1 mV.

| Corner | Decision time | Rising | Falling | Comparator current | V_DS/V_ov, outputs 50 mV apart | V_DS/V_ov, outputs 1 mV apart | Result |
|---|---|---|---|---|---|---|---|
| ff_1p08V_85C | 1.112 ns | 1.112 ns | 1.033 ns | 7.46 µA | 0.169 | 0.666 | met |
| ff_1p32V_m40C | 0.746 ns | 0.746 ns | 0.697 ns | 7.71 µA | 0.258 | 1.260 | met |
| ss_1p32V_85C | 1.200 ns | 1.200 ns | 1.129 ns | 7.41 µA | 0.258 | 1.283 | met |
| ff_1p32V_85C_wcs | 0.857 ns | 0.857 ns | 0.800 ns | 8.98 µA | 0.332 | 1.040 | met |
| ss_1p08V_m40C_bcs | 1.788 ns | 1.788 ns | 1.657 ns | 5.48 µA | 0.050 | 0.921 | met |

The slowest crossing is ss_1p08V_m40C_bcs at 1.79 ns, the same as the sign-off corner ss_1p08V_m40C on the extracted layout, and it is the only crossing over the 1.5 ns stretch goal. The same five runs on the schematic (commit 604b598 with the replica fingers of the decision bench not yet committed) gave 0.97, 0.64, 1.00, 0.74 and 1.57 ns. The largest onset figure is 2.08 on the schematic at ff_1p32V_m40C. The latch pair's referral there was measured as at slow and cold (doc/comparator.md), and is G = 0.36, lower than at typical.

### Sampler, array, drivers and timing: convert

With the bootstraps, on the tree of commit d8627c7 (the logic's input bridges at 10 ps), `signoff sim crossings/runsar_crossings.toml convert --corner CORNER --samples 0 -j 1 --out build/crossings/convert.CORNER`, two or three runs at a time on a machine shared with other simulations. The ss_1p08V_m40C_bcs run started a few minutes earlier from the same files. Each run is the eight-conversion DC run with the model's block simulations and sine beside it, so it gives the sampler's figures at that crossing too.

| Corner | Worst code error (at most 3 LSB) | Codes against ideal, where they differ | Highest top plate (past VDDA) | Model SNDR | Largest harmonic | Δτ | Largest boosted voltage | Gate off before DRIVE | VDDA + VREF converting | Power-down | CPU |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ff_1p08V_85C | 2 LSB | 169/170, 3/1, 252/254, 84/83, 41/40, 212/213 | 1.369 V (+0.289 V) | 46.24 dB | HD3 −57.9 dBc | 0.40 ns | 1.321 V | 0.86 ns | 9.95 µA | 0.293 µA | 469 s |
| ff_1p32V_m40C | 0 LSB | | 1.270 V (−0.050 V) | 48.63 dB | HD3 −75.9 dBc | 0.21 ns | 1.376 V | 0.48 ns | 10.26 µA | 0.011 µA | 497 s |
| ss_1p32V_85C | 1 LSB | 0/1, 255/254, 39/40, 214/213 | 1.259 V (−0.061 V) | 48.69 dB | HD3 −71.3 dBc | 0.32 ns | 1.395 V | 0.86 ns | 10.49 µA | 0.008 µA | 501 s |
| ff_1p32V_85C_wcs | 1 LSB | 2/1, 253/254, 212/213 | 1.293 V (−0.027 V) | 48.64 dB | HD6 −74.0 dBc | 0.30 ns | 1.387 V | 0.72 ns | 12.06 µA | 0.344 µA | 506 s |
| ss_1p08V_m40C_bcs | 0 LSB | | 1.373 V (+0.293 V) | 48.55 dB | HD3 −65.7 dBc | 0.56 ns | 1.269 V | 0.63 ns | 8.35 µA | 0.0001 µA | 503 s |

Every run had zero CMP mismatches, and every row of convert that the crossings judge was met except model_agreement at ff_1p08V_85C. The transistors' codes are the same as before the bootstraps at all four crossings that finished then (the table of commits a76d24b and fd0dd01 in the history of this file): the fast crossings lose gain at full scale and ss_1p32V_85C gains 1 LSB there, all inside the 3 LSB row. The boosted voltages stay under the 1.5 V of design review R18 at every crossing, and the boosted gates are down to a tenth of VDDA at least 0.48 ns before the drivers turn on.

At ff_1p08V_85C the model's SNDR is 46.24 dB, 0.24 dB over the limit, and its codes differ from the transistors' by up to 3 LSB, against the 1 LSB that model_agreement allows at the sign-off corners. The model's INL there is 1.02 LSB, against 0.008 LSB at the other crossings, because its array block simulation reads the bit steps as 1.21, 1.10, 1.05, 1.02 and 1.01 LSB for bits 0 to 4. The steps are read one clock period apart, and a fixed excess of about 0.2 LSB a step is what a held top plate drifting over each period would give. The rising top plate goes 0.29 V past VDDA at this crossing, where the top switches' PMOS, its gate and well at VDDA, conducts from the plate's side. The top switches are now NMOS on their own bootstrap, and the same crossing converts every code exactly (the section on the final circuits above, and doc/failures.md).

The ss_1p08V_m40C_bcs run used to stop with "timestep too small" at 4.480 µs (commit fd0dd01), and the sign-off corner ss_1p08V_m40C did the same once the bootstraps were in. Both stopped just as CLK crossed the logic's threshold, and both finish with the logic's input bridges at 10 ps (doc/failures.md). The earlier runs with gmin=1e-13 and rshunt=1e12 are in the history of this file.

### Test-mode window

Extracted comparator, commit 605e774 (the two ff runs started on 92a8092, whose changes do not touch this bench), `make crossings CROSSING_JOBS=2 CROSSING_RUNS="testmode_window.ss_1p08V_m40C.0 testmode_window.ss_1p08V_m40C.255 testmode_window.ff_1p32V_85C.0 testmode_window.ff_1p32V_85C.255"`. The top plates should stay within the rails plus about 0.15 V, and the normal frame after the test frame must be within 3 LSB.

| Corner | TC | Vin | DAC code seen | CMP | High plate max | Low plate min | Past a rail | Normal frame CODE / ideal | Error | Result |
|---|---|---|---|---|---|---|---|---|---|---|
| ss_1p08V_m40C | 255 | −7.8 mV | 255 | 0 | 1.205 V (TOPP) | 0.215 V (TOPN) | 0.125 V above VDDA | 126 / 127 | 1 LSB | met |
| ss_1p08V_m40C | 0 | 0 V | 0 | 1 | 1.207 V (TOPN) | 0.215 V (TOPP) | 0.127 V above VDDA | 128 / 128 | 0 LSB | met |
| ff_1p32V_85C | 255 | −7.8 mV | 255 | 0 | 1.215 V (TOPP) | 0.207 V (TOPN) | inside, 0.105 V below VDDA | 126 / 127 | 1 LSB | met |
| ff_1p32V_85C | 0 | 0 V | 0 | 1 | 1.218 V (TOPN) | 0.207 V (TOPP) | inside, 0.103 V below VDDA | 127 / 128 | 1 LSB | met |

Both window edges put the input exactly on a code transition (−7.8125 mV is the 126/127 transition and 0 V the 127/128 one), so either neighbouring code is correct there, and the 1 LSB entries are of that kind. In a test frame every bit moves at once, so the test frame does not show the MSB-trial overshoot of the convert runs. At ss_1p08V_m40C the high plate stays 0.10 V above VDDA for the 335 ns of the test frame and peaks at 0.13 V as the top switches close, inside the 0.15 V allowance. An earlier set of the same four runs on 604b598, before the small-bit drivers were mended and with the comparator's schematic, gave 1.210 to 1.222 V at the high plate and 127 in every normal frame.

### Mismatch at typical, five samples

Convert: commit a76d24b (comparator schematic), `signoff sim crossings/runsar_crossings.toml convert --corner tt_1p20V_27C --samples 5 -j 2`. Midscale: commit fd0dd01 (comparator extracted), `signoff sim crossings/runsar_crossings.toml midscale --corner tt_1p20V_27C --samples 5 -j 6`. Both use the fixed seeds of signoff's samples 1 to 5.

| Sample | Worst code error of the eight conversions (at most 3 LSB) | Mid-scale transition | Result |
|---|---|---|---|
| nominal | 0 LSB | −0.12 mV (−0.016 LSB) | met |
| 1 | 1 LSB | +5.74 mV (+0.73 LSB) | met |
| 2 | 1 LSB | +3.78 mV (+0.48 LSB) | met |
| 3 | 1 LSB | +1.34 mV (+0.17 LSB) | met |
| 4 | 1 LSB | −0.12 mV (−0.016 LSB) | met |
| 5 | 0 LSB | +1.83 mV (+0.23 LSB) | met |

The mid-scale transition follows the comparator's own offset in each sample, whose sigma over 30 samples is in the README. The bisection resolves 0.05 LSB (0.39 mV), so sample 4 and the nominal run share a grid point.

### Bootstrapped gates

Commit fa6cebc with these benches added, `signoff sim crossings/runsar_crossings.toml BENCH --corner CORNER --samples 0 -j 1`, one or two runs at a time. CPU time is the user plus system time of that command. `--corner` judges every row of the bench at the corner that is run.

| Corner | Codes / ideal | boost_stress_v | Largest figure | Boosted gate over a plate, first 20 ns of tracking | CPU | Result |
|---|---|---|---|---|---|---|
| tt_1p20V_27C | 0/0, 255/255, 0/0 | 1.313 V | boost_gd_sampler6_v | 1.081 V | 126 s | met |
| ff_1p32V_85C | 1/0, 254/255, 1/0 | 1.385 V | boost_gd_bootstrap_bottom_v | 1.171 V | 147 s | met, 1 LSB code error |

The boosted gates reach 2.06 V at tt_1p20V_27C and 2.15 V at ff_1p32V_85C, but the PMOS halves have carried the plates to within about 0.1 V of the input by the time LIFTB falls, so a gate never leads a plate by more than 1.17 V. The largest sampler figure is a gate still at VSS against a plate of the other side, which the top plates kick about 0.3 V above VREF (1.33 V at ff_1p32V_85C) as the top switches close at the start of tracking. The largest figure at ff_1p32V_85C is the bottom-plate switch of the bootstrap, whose drain dips 70 mV under VSS as the boost starts. The first ff_1p32V_85C run had a post that failed the run on any code error, so its rows were not judged. The same run with the present post, `signoff sim crossings/runsar_crossings.toml boost_step --corner ff_1p32V_85C --samples 0 -j 1` on commit d8627c7 (the logic's input bridges at 10 ps), printed the same codes and the same 1.385 V and met both rows.

The ff_1p32V_85C code errors are not made by the bootstraps. The run's own deck, run again directly in ngspice with the top plates also saved, gave the same codes and the same boost_stress_v. 0.3 ns before the last LATCH edge of the first conversion the top plates differ by +3.10 mV (0.40 LSB) with the sign that drops bit 0, and 0.2 ns after it, while the input pair integrates, by −1.75 mV, so the comparator keeps the bit and the code reads 1. The other two conversions show the same in mirror. Over the search the plate difference departs from the array's halving by about 0.5 mV, so the charge that the top switches could lose does not move the code here. The difference changes sign inside the comparator's integration window, which is the kick described in Design failures under "Converter offset from the comparator's kick on unequal bottom plates", here at a full-scale trial code, where every driver of a side pulls the same way.

| Corner | bootstrap_current_ua | bootstrap_powerdown_ua | boost_vgs_v | boost_release_ns | CPU | Result |
|---|---|---|---|---|---|---|
| tt_1p20V_27C | 0.185 | 1.67e-4 | 1.055 | 0.724 | 50 s | met |
| ff_1p32V_85C | 0.225 | 8.47e-3 | 1.143 | 0.747 | 51 s | met |
| ss_1p08V_m40C | 0.164 | 8.38e-6 | 0.957 | 0.594 | 46 s | met |

At 0.225 µA the two bootstraps draw about 0.056 pC a side a conversion at ff_1p32V_85C, under a third of their budget. The gate drive at ss_1p08V_m40C is 7 mV above the 0.95 V that the plan asks, and it is the P side's at VINP = 0.994 V.
