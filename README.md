# runsar

runsar is an 8-bit, 2 MS/s successive-approximation ADC hard macro for a microcontroller's general-purpose analog input, on IHP SG13G2 with sg13_lv devices. The differential input (±1.0 V full scale) is sampled on the bottom plates of a binary-weighted cap_cmim DAC, through transmission gates whose NMOS halves are driven by a bootstrap on each side, while the top plates sit at VCM through NMOS switches on a third bootstrap. A Lewis-Gray dynamic latch with no preamplifier decides each bit straight from the top plates, a NAND SR latch holds the decision, and a synchronous SystemVerilog controller runs the search. One conversion takes twelve periods of the 24 MHz clock. Power-down is the tracking state with every clocked node stopped, so the first frame after PD release is an ordinary conversion. A test mode lets a production tester find the trip point of any code.

```
 VCM ────────────► top switches ──────────────┐ TOPP, TOPN
 VINP, VINN ─► sampler, bootstraps (TG a plate)┤
                                   cdac (2 x 256 units)
 VREF ────────► drivers (tri-state, per bit) ──┘        │
                                                        ▼
 CLK, PD ─► timing ─ top,track,boost,drive,latch ► comparator ─► SR latch ─► CMP
                ▲                                                   │ decision
                └── sample, fire ◄── SAR logic ◄────────────────────┘
                                      │ dac[7:0]
  TM, TC[7:0] ───────────────────────►│ CODE[7:0], DONE
```

## Results

The comparator and SR latch are drawn (doc/comparator.md) and every comparator figure is simulated on their extracted netlist. The other analog blocks are schematics with estimated wire loads, and the controller runs as its RTL inside the whole-core benches. Unless the row says otherwise, each figure is from `signoff run signoff/runsar.toml` in the CI run on a fresh clone of commit e5d9699, at the corner named. That run ends SIGNOFF PASS, as does `signoff run signoff/comparator.toml` in the same run. The open items of the project are in `signoff/pending`, and the datasheet (doc/datasheet.md) gives every figure with its source.

| Figure | Value | Limit | Corner | Source |
|---|---|---|---|---|
| Decision time at 1 mV, clock edge to SR output | 1.79 ns (tt 1.11, ss hot 1.76, ff 0.85) | at most 3 ns | ss_1p08V_m40C (worst of four) | extracted |
| Decision time at the slow corners (stretch) | 1.79 ns, missed | at most 1.5 ns | ss_1p08V_m40C | extracted |
| Comparator offset sigma, 30 fixed-seed samples | 2.30 mV (trip search, 0.31 mV resolution) | at most 4 mV (stretch 3 mV, met) | tt_1p20V_27C | extracted |
| Worst code error, eight DC conversions from PD release | 0 LSB at every corner | at most 3 LSB | all four | extracted comparator, other blocks schematic |
| The converter's own 127/128 transition (the project's own rows: the midscale bench at ss and ff, the testmode bench's normal search at typical) | 0.10 LSB (+0.78 mV at ff, +0.39 mV at the other three, each the centre of a 0.05 LSB bracket) | at most 0.5 LSB | ff_1p32V_85C (worst of four) | extracted comparator, other blocks schematic |
| VDDA plus VREF current converting at 2 MS/s | 11.27 µA (VDDA 7.96, VREF 3.31; 9.78 µA before the drivers' mend; the bottom-plate bootstraps 0.19 µA of it in their own bench outside CI) | at most 30 µA | tt_1p20V_27C | extracted comparator, other blocks schematic |
| Power-down current, VDDA plus VREF plus VDDD buffers | 0.44 µA (VDDA 0.277, buffers 0.161; the bottom-plate bootstraps 0.008 µA of it in their own bench) | at most 2 µA | ff_1p32V_85C | extracted comparator, other blocks schematic |
| The routed controller's VDDD current in power-down (the project's own row) | 1.29 µA | at most 1.5 µA | ff_1p32V_85C | routed netlist on the kit's cell netlists, flow bench |
| The whole macro in power-down, analog core plus controller | 1.57 µA (1.73 µA with the bench's VDDD interface buffers) | at most 2 µA | ff_1p32V_85C | the two rows above, same run |
| Supply pins of the routed controller's cells that are not on VDD or VSS (the project's own row) | 0 | 0 | | the flow's CDL netlist, flow bench |
| The routed controller's VDDD current over one frame of conversion (no row) | 27.3 µA (clock tree 9.65, flip-flops 12.20, other logic 5.02, root gate and PD delay 0.44) | | tt, VDDD 1.15 V, 27 °C | routed netlist on the kit's cell netlists, flow bench |
| Walden figure of merit at 2 MS/s (no row) | 29.0 fJ per step for the analog core, 99.7 fJ with the controller | | tt_1p20V_27C | the two currents above and the model's ENOB of 7.79 at the nominal sample |
| PD released 0 to 0.5 ns before a rising CLK edge in 50 ps steps and at four clear phases, first frame wrong (the project's own row) | 0 of 30 (15 at each Liberty corner) | 0 | slow and fast | routed netlist with its SDF delays in Icarus, flow bench |
| Margin of the delayed PD over the root clock's extra edge (the project's own row) | 0.338 ns | at least 0 | fast | routed, OpenSTA |
| Test-mode trip at code 128 against the normal 127/128 transition | 0 LSB (both at +0.39 mV, 0.05 LSB brackets) | at most 0.5 LSB | tt_1p20V_27C | extracted comparator, other blocks schematic |
| SNDR at −1 dBFS, 999.5 kHz, ten mismatch samples | 48.69 dB worst (48.69 to 48.90, ENOB 7.80, SFDR 66.1 dB) | at least 46 dB | tt_1p20V_27C | model |
| SNDR at the nominal sample (the project's own rows) | 48.55 dB worst (48.67 tt from the model bench's nominal run; 48.55 ss_1p08V_m40C, 48.57 ss_1p08V_85C, 48.69 ff from the convert runs) | at least 46 dB | every corner | model, model bench and convert bench |
| Sampler delay spread Δτ over 0 to 1 V | 0.66 ns worst (0.33 tt, 0.63 ss hot, 0.25 ff) | at most 1 ns at ss_1p08V_m40C (design) | ss_1p08V_m40C | the model's sampler block simulation in the convert run |
| Top plates' reset time constant while tracking, and the share of the last sample left after four periods | 0.87 ns worst, residue below 1e-80 (0.52 ns tt, 0.88 ns ss hot, 0.41 ns ff) | | ss_1p08V_m40C | the model's sampler block simulation in the convert run |
| Largest gate-to-source or gate-to-drain voltage on a boosted node, the top switches' bootstrap included (the project's own row) | 1.387 V (1.428 V with a 50 Ω source stepping −FS to +FS, outside CI, on commit ea3b129) | at most 1.5 V | ff_1p32V_85C | convert bench, and the boost_step bench (doc/crossings.md) |
| Boosted gates down to a tenth of VDDA before the drivers turn on (the project's own row) | 0.59 ns least | at least 0 | ss_1p08V_m40C | convert bench |
| Model against transistors on the eight DC conversions | 0 LSB at every corner | at most 1 LSB | all four | model and schematic |
| Controller against the model's frames, test mode and PD mid-frame included | 0 failed of 399 frames | 0 | | RTL in Icarus |
| Controller outputs unknown after PD, from power-up and mid-frame | 0 | 0 | | RTL in Icarus |
| Controller setup and hold slack, slow and fast Liberty, 5 % derate | 1.452 ns and 0.069 ns | at least 0 | | routed, 172 cells |
| Controller detailed-route violations | 0 | 0 | | routed |
| Top plate past VDDA or below VSS over the eight conversions, both full-scale polarities (the project's own row) | 0.111 V (0.083 V ss hot, −0.030 V tt, −0.135 V ff, negative inside the rails) | at most 0.15 V (design review R5) | ss_1p08V_m40C (worst of four) | extracted comparator, other blocks schematic |
| Top plates' drift over a search after a full-scale MSB trial (the project's own row) | 0.012 LSB worst (0.007 to 0.012 LSB; 1.24 LSB at the crossing ff_1p08V_85C with the former top switches) | at most 0.25 LSB | every corner | hold bench, schematic |
| The converter's transitions on transistors, ten from 1/2 to 254/255 (outside CI) | 0.21 LSB worst at typical (1/2), 0.23 LSB at ss_1p08V_m40C, against 0.36 LSB before the drivers' mend | 0.25 LSB (the project's goal) | tt_1p20V_27C, ss_1p08V_m40C | transitions bench (doc/crossings.md) |
| Comparator layout | 0 DRC errors, LVS match, 864 µm² | | | `signoff run signoff/comparator.toml`, same CI run |
| LU.b and wide-metal spacing, the project's own script | 0 violations | 0 | | `make kit-rules`, same CI run |
| Planted faults | all four caught: the crossed via by lvs, the driver slip by conversion_typical (32 LSB), the bootstrap capacitor's lower plate on VSS by model_sndr_typical (40.72 dB, the top plates' residue 0.35), DONE in test frames by logic_bench (106 frames) | | | both configurations, same CI run |

The runs at the crossings of the ranges, the test-mode window, the five-sample mismatch runs, the bootstraps' own bench and the stiff-source step are in doc/crossings.md.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| VINP, VINN | in | 0 to VREF each, common mode VREF/2 | differential input, ±1.0 V full scale |
| VREF | reference | 1.0 V | DAC reference |
| VCM | in | 0.70 V | top-plate level and comparator common mode |
| CLK | in | VDDD | 24 MHz clock |
| PD | in | VDDD, asynchronous | power-down, active high |
| TM | in | VDDD | test mode |
| TC[7:0] | in | VDDD | test code |
| CODE[7:0] | out | VDDD | result, CODE = floor(Vin/LSB) + 128 with LSB = 7.8125 mV |
| DONE | out | VDDD | one-clock pulse when CODE is new |
| CMP | out | VDDD | raw comparator bit, passed through the controller without a register |
| VDDA | supply | 1.08 to 1.32 V | analog core |
| VDDD | supply | 1.08 to 1.32 V | logic |
| VSS | ground | 0 V | shared ground |

VDDA and VDDD must come from one supply, with at most 50 mV between them, because VDDD-level controls drive gates on VDDA without level shifters. Every whole-core testbench runs VDDD 50 mV below VDDA. In test mode the input must stay within 1.0 V of the trip point of the code under test, which keeps the top plates inside the swing of a normal MSB trial.

## Testbenches

| Bench | Purpose | CPU time of one run | Wall time of one run |
|---|---|---|---|
| decision | comparator and SR latch at ±1 mV, latch preset to the opposite state, worst polarity, operating point of the input pair from replica fingers in the bench, steps of at most 20 ps | about its wall time, one ngspice run | 9 to 13 s a corner |
| offset | one mismatch sample a run, trip point from a seven-step search inside one ngspice run (0.31 mV), steps of at most 200 ps | about its wall time, one ngspice run | 7 to 10 s a sample |
| convert | whole core with the controller in d_cosim, eight DC conversions from PD release, currents, MSB settling, top-plate excursions, the boosted devices' largest voltages and the gates' fall before DRIVE, CMP check, and beside them the model's block simulations, its codes for the same inputs and its sine at that corner | 745 s tt_1p20V_27C, 803 s ss_1p08V_m40C, 688 s ss_1p08V_85C, 755 s ff_1p32V_85C | 756 to 875 s |
| midscale | the converter's own 127/128 transition over two-frame whole-core runs in normal mode, at ss_1p08V_m40C, ss_1p08V_85C and ff_1p32V_85C (typical comes from the testmode bench's normal search), a pair of runs at the expected trip placed by the top-plate difference, widened until it brackets the trip at 0.05 LSB | 408 s ss_1p08V_m40C, 366 s ss_1p08V_85C (3 runs each), 593 s ff_1p32V_85C (5 runs) | 293 to 412 s |
| testmode | the same search in normal and test mode at typical, three runs each | 580 s | 425 s |
| model | the model's block simulations (array, sampler, comparator offset, decision time at two levels, noise), then a 4096-point sine and the static transfer, the nominal sample and ten mismatch samples at typical | 98 to 114 s a sample | 80 to 157 s |
| logic | the controller in Icarus against 399 frames written by the model's SAR search with an ideal comparator | 0.4 s | 0.8 s |
| reset | the controller in Icarus from power-up and from PD mid-frame, every output checked for X and Z | 0.1 s | 0.3 s |
| hold | the core without the controller, a +FS and a −FS input sampled, the MSB trial held for the eight periods of a search with the comparator idle, the top plates' drift and the top switches' fall before TRACKB | about its wall time, one ngspice run | 33 to 40 s a corner |
| cdac_weights | the drawn array alone, each bit's capacitance to its top plate from one AC run a side, against its weight | under 1 s a corner | under 1 s |
| driver_settle | the drawn drivers alone on plates of MIM, every plate stepped up and down by the code with DRIVE high, settling to 1 mV | about its wall time, one ngspice run | 13 to 17 s a corner |
| sampler_tau | the drawn sampler and its three bootstraps alone on the drawn array's plate loads, a 0 to 1 V ramp, each plate's delay at five levels and the least boosted gate drive | about its wall time, one ngspice run | 2 to 3 s a corner |
| timing_phases | the drawn timing block alone on its loads' gates and wires, one sampling instant and one restart of tracking, the six break-before-make gaps | about its wall time, one ngspice run | about 2 s a corner |
| transitions (outside CI) | ten transitions searched at once over runs of many frames from PD release, whole code judged, 0.05 LSB | about 80 CPU-minutes a corner | about 40 minutes on two cores |
| flow | the controller through the kit's stock OpenROAD flow, OpenSTA on the routed database at the slow and fast Liberty corners with a 5 % derate, PD releases in a gate-level Icarus run with the routed delays, the cells' supply pins in the flow's CDL netlist, and on that netlist with the kit's cell netlists the power-down current and one frame of conversion | 650 s (495 s of it in the converting frame) | 723 s |

The times are those of the sign-off run in the CI run on a fresh clone of commit e5d9699, on eight cores with up to eight simulations at once; the wall time of a run folder grows when other simulations share the machine. The CPU times of the command benches (convert, midscale, testmode, model, logic, reset, flow) are the user plus system time of the bench and every simulation it ran, which each bench prints as `cpu_s` in that run. The deck benches (decision, offset, hold) print none; each is one single-threaded ngspice run, so its CPU time is about its wall time.

In that CI run the spec check of signoff/runsar.toml took 1122 s and its three planted faults 588 s (one convert run and one model run at typical, and the logic bench). The whole .ci/run took 29.6 minutes on eight cores and 134.9 CPU-minutes, which it prints at its end. The budget is 150 CPU-minutes. The largest shares are the four convert runs (50 CPU-minutes), the midscale and testmode searches (32), the eleven model runs (19), the convert run of the driver fault (11) and the flow bench (11).

The CPU was won back from the drive-and-top circuits, whose first whole run on a fresh clone of commit 3226bb2 took 188.3 CPU-minutes on the same machine (convert 900 to 1028 s a corner). The whole-core decks set ngspice's time-step tolerance to 3 where XSPICE had lowered it to 1, which converted the same codes with 26 % less CPU at ss_1p08V_m40C (doc/failures.md, where the tolerance of 7 lost a run); the decision deck steps at most 20 ps in place of 5 ps, for a quarter of its former CPU and decision times within 3 ps, and the offset search at most 200 ps in place of 50 ps, for two fifths and the same thirty offsets; the testmode bench's normal search stands for the midscale bench at typical; and the sampler's fault reruns one model run in place of a convert run. CPU time on this machine spreads by about a quarter from run to run (126.8 against 102.4 CPU-minutes for the same circuits on commits e1b6e6b and 2999081, design review R23), and the previous submission's CI run took 200.6 CPU-minutes where this machine measured 188.3, so 134.9 leaves about a tenth of the budget for a slower machine. The same .ci/run on a fresh clone of commit ea3b129, which changes only documents, took 115.1 CPU-minutes and 26.0 minutes half an hour later, with every spec and fault line the same. On two cores the run needs at least 68 minutes of CI's 120 at this machine's speed; a run pinned to two cores was not made on these circuits.

## Use

The project needs `signoff`, the sign-off command installed on this machine, with ngspice 45, Icarus Verilog, KLayout 0.30, OpenROAD with Yosys and the stock OpenROAD flow under `FLOW_HOME`, and the IHP SG13G2 kit under `PDK_ROOT`. Only a run whose last line is `SIGNOFF PASS` is signed off.

Set up and run a conversion at typical:

```sh
python3 -m pip install -r requirements.txt && make all && signoff sim signoff/runsar.toml convert --corner tt_1p20V_27C
```

Run the tests, the RTL test and the whole sign-off, as CI does:

```sh
make check
```

`make check` builds the DAC netlist, the controller image and the GDS of every drawn block from source, runs the directed RTL test and pytest, counts each GDS's LU.b and wide-metal spacing violations with the project's own script (`make kit-rules`, which fails on any), then runs `signoff run` on every configuration in `signoff/` (one for each drawn block alone, signoff/cdac.toml, comparator.toml, driver.toml, sampler.toml for the sampler and its bootstrap, and timing.toml, then signoff/runsar.toml for the whole core) and prints `signoff/pending`.

Outside CI, `make crossings` runs the shortest bench of each block at the crossings of the supply and temperature ranges, the test-mode window runs and the five-sample mismatch runs (doc/crossings.md), and `make layout-plot` redraws each block's picture (doc/runsar_*_layout.png) from its built GDS, with the core as placed by layout/runsar_core.py. `make flow` takes the controller through the kit's OpenROAD flow into build/flow (the flow bench does the same in its run folder, with the release, power-down and converting runs), `make powerdown` simulates that routed controller on the kit's standard-cell netlists in power-down at ff, 1.32 V, 85 °C, `make converting` simulates it over one frame of conversion at tt, 1.15 V, 27 °C, and `make datasheet-plots` reruns the model, a decision sweep and the offset samples into build/datasheet and redraws the datasheet's plots.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one hand-written SPICE subcircuit a block, and runsar_core, which joins them |
| scripts/ | the generator of circuits/runsar_cdac.sp and the datasheet's plot script |
| rtl/ | the controller and its co-simulation wrapper |
| flow/ | the controller's OpenROAD flow settings, its run script, and the power-down and converting simulations of the routed netlist |
| benches/ | ngspice decks and the co-simulation fragment |
| runsar/ | measurement code, the trip searches, the ngspice runner that the command benches share, the benches' post scripts and commands, the behavioural model and its block simulations |
| layout/ | one KLayout script a drawn block, the core's placement script, the picture script and the kit-rule script |
| tests/ | pytest tests, the controller's directed, self-checking and reset testbenches, test inputs in tests/cases/ and the planted faults in tests/faults/ |
| signoff/ | the sign-off configurations, their limits and the pending list |
| crossings/ | the configuration of the runs at the crossings, outside CI |
| doc/ | the datasheet, design notes, the model, the crossings, the design review and the design failures |
