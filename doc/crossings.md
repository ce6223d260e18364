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

Since every analog block carries its layout key in signoff/runsar.toml, which this configuration includes, `make crossings` simulates the extracted core. The results below are from that core, except the transitions, which were last run on the schematic blocks.

The transitions below were run before commit e5d9699, with ngspice's time-step tolerance at 1 in the decks that co-simulate the controller; every other run below is from that commit's circuits and benches, with the tolerance at 3. In the CI run on a fresh clone of commit e5d9699 the tolerance of 3 converted the same codes at the four sign-off corners as the CI run on a fresh clone of commit 3226bb2, with the transistors' other figures within 0.5 % and the top plate's excess within 1.2 mV (doc/failures.md).

## Running

```sh
make crossings
```

The target builds the controller image if needed and runs, one bench at one corner each: decision and convert at the five crossings, the test-mode window at TC = 0 and 255 at ss_1p08V_m40C and ff_1p32V_85C, the stiff-source step at ff_1p32V_85C and tt_1p20V_27C, the bootstrap bench at tt_1p20V_27C, ff_1p32V_85C and ss_1p08V_m40C, and five-sample mismatch runs of convert and midscale at typical. The convert bench runs the model's block simulations beside its DC run, and midscale searches from a pair of runs at the expected trip. The results below are from one whole run of the target on the present circuits, except the transitions, which have their own target. Each run writes build/crossings/NAME.log and its run folder build/crossings/NAME/. The target fails when any run fails or misses a row, after all of them have finished. The mismatch runs simulate two samples at once and the others one each, with at most three runs going. A midscale search starts with both ends of its bisection at once, so up to eight simulations share the machine for a few minutes, and four or five after that. In the whole run of commit ea3b129 (`make crossings CROSSING_JOBS=3`, 41 minutes on an otherwise idle machine of eight cores) a convert run took 515 to 745 s of CPU, a decision run about 16 s of wall time, a test-mode window run about 95 s, and a midscale mismatch sample 330 to 1150 s, the most where the sample's offset lies far from 0 V.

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

Unless a section says otherwise, the runs are `make crossings CROSSING_JOBS=3` on the circuits and benches of commit eb4653b, with every analog block drawn and simulated on its extracted netlist, pinned to six cores of a machine whose other two ran a CI run. That run made every run of the target, and every one ended with its rows met (decision_time_slow is a stretch row and is missed at ss_1p08V_m40C_bcs, as at the sign-off corner). The figures of the same runs on the schematic blocks, `make crossings` on commit ea3b129, are given beside them where they moved.

### Comparator: decision

The limit is 3 ns from the clock edge to the SR latch output at 1 mV.

| Corner | Decision time | Rising | Falling | Comparator current | V_DS/V_ov, outputs 50 mV apart | V_DS/V_ov, outputs 1 mV apart | Result |
|---|---|---|---|---|---|---|---|
| ff_1p08V_85C | 1.112 ns | 1.112 ns | 1.032 ns | 7.43 µA | 0.170 | 0.663 | met |
| ff_1p32V_m40C | 0.740 ns | 0.740 ns | 0.691 ns | 7.63 µA | 0.267 | 1.267 | met |
| ss_1p32V_85C | 1.199 ns | 1.199 ns | 1.126 ns | 7.38 µA | 0.261 | 1.291 | met |
| ff_1p32V_85C_wcs | 0.853 ns | 0.853 ns | 0.795 ns | 8.91 µA | 0.336 | 1.042 | met |
| ss_1p08V_m40C_bcs | 1.789 ns | 1.789 ns | 1.656 ns | 5.48 µA | 0.051 | 0.930 | met |

The comparator is unchanged, and the five runs give the same figures as on commit ea3b129. The slowest crossing is ss_1p08V_m40C_bcs at 1.79 ns, the same as the sign-off corner ss_1p08V_m40C, and it is the only crossing over the 1.5 ns stretch goal. The decision deck now steps at most 20 ps; on commit fd0dd01, at 5 ps, the same five runs gave 1.112, 0.746, 1.200, 0.857 and 1.788 ns. The same five runs on the schematic (commit 604b598) gave 0.97, 0.64, 1.00, 0.74 and 1.57 ns. The largest onset figure is 2.08 on the schematic at ff_1p32V_m40C. The latch pair's referral there was measured as at slow and cold (doc/comparator.md), and is G = 0.36, lower than at typical.

### Sampler, array, drivers and timing: convert

Each run is the eight-conversion DC run with the model's block simulations and sine beside it, so it gives the sampler's figures at that crossing too. Every run converted 170, 1, 254, 83, 128, 40, 213 and 127, every code exact, with zero CMP mismatches and every row of convert met.

| Corner | Worst code error (at most 3 LSB) | Model against transistors | Top plate past a rail | Model SNDR | Largest harmonic | Δτ | Top-plate reset τ | Largest boosted voltage | Gate off before DRIVE | VDDA + VREF converting | Power-down | CPU |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ff_1p08V_85C | 0 LSB | 0 LSB | +0.061 V | 48.66 dB | HD3 −73.4 dBc | 0.61 ns | 0.63 ns | 1.215 V | 0.89 ns | 20.55 µA | 0.399 µA | 743 s |
| ff_1p32V_m40C | 0 LSB | 0 LSB | −0.182 V | 48.68 dB | HD3 −70.8 dBc | 0.33 ns | 0.38 ns | 1.415 V | 0.46 ns | 21.37 µA | 0.018 µA | 887 s |
| ss_1p32V_85C | 0 LSB | 0 LSB | −0.176 V | 48.63 dB | HD3 −67.9 dBc | 0.48 ns | 0.56 ns | 1.402 V | 0.90 ns | 21.65 µA | 0.010 µA | 921 s |
| ff_1p32V_85C_wcs | 0 LSB | 0 LSB | −0.169 V | 48.69 dB | HD3 −73.6 dBc | 0.43 ns | 0.51 ns | 1.386 V | 0.73 ns | 23.43 µA | 0.439 µA | 789 s |
| ss_1p08V_m40C_bcs | 0 LSB | 0 LSB | +0.056 V | 48.47 dB | HD3 −61.3 dBc | 0.90 ns | 0.76 ns | 1.227 V | 0.44 ns | 18.59 µA | 0.0002 µA | 962 s |

On the schematic blocks (commit ea3b129) the same crossings converted every code exactly as well, with the top plate at most 0.112 V past a rail (ss_1p08V_m40C_bcs), SNDR 48.56 to 48.71 dB, Δτ 0.22 to 0.58 ns and 9.67 to 13.81 µA converting. The drawn array's bottom plates carry about half their MIM again to VSS and to each other, so VREF supplies about three times the charge and the converting current roughly doubles, the plates track more slowly, and the top plates swing less, since the top plate's own 72 fF to the rest of the array takes a share of every step. The ss_1p08V_m40C_bcs run no longer needs its power-down current listed apart: the convert bench lists powerdown_current_ua in as_printed.

### Top switches: hold

| Corner | hold_drift_lsb (at most 0.25) | top_release_ns (at least 0) | Result |
|---|---|---|---|
| ff_1p08V_85C | 0.008 | 2.07 | met |
| ff_1p32V_m40C | 0.012 | 1.19 | met |
| ss_1p32V_85C | 0.014 | 2.18 | met |
| ff_1p32V_85C_wcs | 0.009 | 1.66 | met |
| ss_1p08V_m40C_bcs | 0.012 | 2.23 | met |

On the schematic blocks the drift was 0.008 to 0.011 LSB and the release 0.71 to 1.23 ns; the drawn timing block's slower delays widen the release. On the circuits of commit c95ae92, with the former top switches, ff_1p08V_85C drifted 1.24 LSB.

### Test-mode window

The top plates should stay within the rails plus about 0.15 V (design review R5), and the normal frame after the test frame must be within 3 LSB.

| Corner | TC | Vin | DAC code seen | CMP | High plate max | Low plate min | Past a rail | Normal frame CODE / ideal | Error | Result |
|---|---|---|---|---|---|---|---|---|---|---|
| ss_1p08V_m40C | 255 | −7.8 mV | 255 | 0 | 1.175 V (TOPP) | 0.239 V (TOPN) | 0.095 V above VDDA | 126 / 127 | 1 LSB | met |
| ss_1p08V_m40C | 0 | 0 V | 0 | 1 | 1.177 V (TOPN) | 0.238 V (TOPP) | 0.097 V above VDDA | 127 / 128 | 1 LSB | met |
| ff_1p32V_85C | 255 | −7.8 mV | 255 | 0 | 1.169 V (TOPP) | 0.236 V (TOPN) | inside, 0.151 V below VDDA | 126 / 127 | 1 LSB | met |
| ff_1p32V_85C | 0 | 0 V | 0 | 1 | 1.171 V (TOPN) | 0.235 V (TOPP) | inside, 0.149 V below VDDA | 127 / 128 | 1 LSB | met |

Both window edges put the input exactly on a code transition (−7.8125 mV is the 126/127 transition and 0 V the 127/128 one), so either neighbouring code is correct there, and the 1 LSB entries are of that kind. In a test frame every bit moves at once. On the schematic blocks the high plate reached 1.277 V at ss_1p08V_m40C, 0.197 V above VDDA and past R5's 0.15 V (commit ea3b129). On the drawn core it reaches 1.177 V, 0.097 V above VDDA, because the drawn array's top-plate parasitic lowers the DAC's gain (0.895 at that corner, from the convert run's array block simulation) and its heavier bottom plates slow the plates that overshoot.

### Mismatch at typical, five samples

`signoff sim crossings/runsar_crossings.toml convert --corner tt_1p20V_27C --samples 5 -j 2` and the same for midscale, both with the fixed seeds of signoff's samples 1 to 5. The samples draw other values than on the schematic blocks, because the extracted netlist has other devices (the ring dummies among them).

| Sample | Codes that differ from the ideal | Worst code error (at most 3 LSB) | Model against transistors | Mid-scale transition | Search runs |
|---|---|---|---|---|---|
| nominal | | 0 LSB | 0 LSB | +0.39 mV (+0.05 LSB) | 3 |
| 1 | 0/1, 82/83, 39/40, 126/127 | 1 LSB | 1 LSB | +2.54 mV (+0.33 LSB) | 10 |
| 2 | 0/1, 82/83, 127/128, 39/40, 126/127 | 1 LSB | 1 LSB | +3.64 mV (+0.47 LSB) | 12 |
| 3 | | 0 LSB | 1 LSB | +0.78 mV (+0.10 LSB) | 5 |
| 4 | 0/1, 82/83, 127/128, 39/40, 126/127 | 1 LSB | 1 LSB | +3.58 mV (+0.46 LSB) | 10 |
| 5 | | 0 LSB | 0 LSB | −1.17 mV (−0.15 LSB) | 5 |

Every sample meets the rows conversion_mismatch (3 LSB) and midscale_mismatch (3 LSB). The mid-scale transition follows the comparator's own offset in each sample (sigma 2.30 mV over 30 samples, README). In sample 3 the transistors convert every code exactly and the model reads four of them one code high. On the schematic blocks the worst sample was 1 LSB and +0.53 LSB as well.

### Bootstrapped gates

`boost_step` with 50 Ω sources stepping −FS, +FS, −FS:

| Corner | Codes / ideal | boost_stress_v (at most 1.5 V) | Result |
|---|---|---|---|
| tt_1p20V_27C | 0/0, 255/255, 0/0 | 1.252 V | met |
| ff_1p32V_85C | 0/0, 255/255, 0/0 | 1.391 V | met |

On the schematic blocks ff_1p32V_85C read 1.428 V, on the top switch's gate against its drain.

The bootstrap bench:

| Corner | bootstrap_current_ua | bootstrap_powerdown_ua | boost_vgs_v | boost_release_ns | Result |
|---|---|---|---|---|---|
| tt_1p20V_27C | 0.364 | 1.62e-4 | 1.071 | 1.059 | met |
| ff_1p32V_85C | 0.441 | 8.43e-3 | 1.167 | 1.009 | met |
| ss_1p08V_m40C | 0.320 | 7.92e-6 | 0.969 | 0.914 | met |

C_B is now 410 fF, against 200 fF on the schematic blocks, so the two bootstraps draw about twice the charge (0.226 µA at ff_1p32V_85C before) and give 11 mV more gate drive at ss_1p08V_m40C (0.958 V before).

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
