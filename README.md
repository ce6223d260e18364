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

Every analog block is drawn by a short KLayout script of its own and signed off alone in its own configuration: the comparator and SR latch, the capacitor array, the reference drivers, the sampler with its bootstrap, and the timing block (doc/datasheet.md, section Layout, and one page a block in doc/). Every whole-core figure is simulated on their extracted netlists (capacitance only). The wires between blocks are not drawn yet and are estimated from the core as placed (layout/runsar_core.py), and the controller runs as its RTL inside the whole-core benches. Unless the row says otherwise, each figure is from `signoff run signoff/runsar.toml` in the CI run pinned to two cores on a fresh clone of commit eb4653b, at the corner named. That run ends SIGNOFF PASS, as does every block's own configuration in the same run. Where a figure moved when the blocks were drawn, the schematic's figure from the CI run on commit e5d9699 stands beside it. The open items of the project are in `signoff/pending`, and the datasheet (doc/datasheet.md) gives every figure with its source.

| Figure | Value | Limit | Corner | Source |
|---|---|---|---|---|
| Decision time at 1 mV, clock edge to SR output | 1.79 ns (tt 1.11, ss hot 1.76, ff 0.85) | at most 3 ns | ss_1p08V_m40C (worst of four) | extracted |
| Decision time at the slow corners (stretch) | 1.79 ns, missed | at most 1.5 ns | ss_1p08V_m40C | extracted |
| Comparator offset sigma, 30 fixed-seed samples | 2.30 mV (trip search, 0.31 mV resolution) | at most 4 mV (stretch 3 mV, met) | tt_1p20V_27C | extracted |
| Worst code error, eight DC conversions from PD release | 0 LSB at every corner (schematic 0) | at most 3 LSB | all four | extracted |
| The converter's own 127/128 transition (the project's own rows: the midscale bench at ss and ff, the testmode bench's normal search at typical) | 0.10 LSB (+0.78 mV at ff, +0.39 mV at the other three, each the centre of a 0.05 LSB bracket; schematic the same) | at most 0.5 LSB | ff_1p32V_85C (worst of four) | extracted |
| VDDA plus VREF current converting at 2 MS/s | 20.52 µA (VDDA 10.20, VREF 10.32; schematic 11.27, VDDA 7.96, VREF 3.31) | at most 30 µA | tt_1p20V_27C | extracted |
| Power-down current, VDDA plus VREF plus VDDD buffers | 0.44 µA (VDDA 0.276, buffers 0.161; schematic the same) | at most 2 µA | ff_1p32V_85C | extracted |
| The routed controller's VDDD current in power-down (the project's own row) | 1.29 µA | at most 1.5 µA | ff_1p32V_85C | routed netlist on the kit's cell netlists, flow bench |
| The whole macro in power-down, analog core plus controller | 1.57 µA (1.73 µA with the bench's VDDD interface buffers) | at most 2 µA | ff_1p32V_85C | the two rows above, same run |
| Supply pins of the routed controller's cells that are not on VDD or VSS (the project's own row) | 0 | 0 | | the flow's CDL netlist, flow bench |
| The routed controller's VDDD current over one frame of conversion (no row) | 27.3 µA (clock tree 9.65, flip-flops 12.20, other logic 5.02, root gate and PD delay 0.44) | | tt, VDDD 1.15 V, 27 °C | routed netlist on the kit's cell netlists, flow bench |
| Walden figure of merit at 2 MS/s (no row) | 51.0 fJ per step for the analog core, 122.1 fJ with the controller (schematic 29.0 and 99.7) | | tt_1p20V_27C | the two currents above and the model's ENOB of 7.79 at the nominal sample |
| PD released 0 to 0.5 ns before a rising CLK edge in 50 ps steps and at four clear phases, first frame wrong (the project's own row) | 0 of 30 (15 at each Liberty corner) | 0 | slow and fast | routed netlist with its SDF delays in Icarus, flow bench |
| Margin of the delayed PD over the root clock's extra edge (the project's own row) | 0.338 ns | at least 0 | fast | routed, OpenSTA |
| Test-mode trip at code 128 against the normal 127/128 transition | 0 LSB (both at +0.39 mV, 0.05 LSB brackets) | at most 0.5 LSB | tt_1p20V_27C | extracted |
| SNDR at −1 dBFS, 999.5 kHz, ten mismatch samples | 48.63 dB worst (48.63 to 48.89; schematic 48.69 worst) | at least 46 dB | tt_1p20V_27C | model on the extracted blocks' simulations |
| SNDR at the nominal sample (the project's own rows) | 48.43 dB worst (48.65 tt from the model bench's nominal run; 48.43 ss_1p08V_m40C, 48.48 ss_1p08V_85C, 48.68 ff from the convert runs; schematic 48.55 worst) | at least 46 dB | every corner | model, model bench and convert bench |
| Sampler delay spread Δτ over 0 to 1 V, in the whole core | 0.95 ns worst (0.50 tt, 0.93 ss hot, 0.39 ff; schematic 0.66 worst) | at most 1 ns (design) | ss_1p08V_m40C | the model's sampler block simulation in the convert run |
| Top plates' reset time constant while tracking, and the share of the last sample left after four periods | 0.89 ns worst, residue below 1e-80 (0.54 ns tt, 0.85 ns ss cold, 0.45 ns ff; schematic 0.88 worst) | | ss_1p08V_85C | the model's sampler block simulation in the convert run |
| Largest gate-to-source or gate-to-drain voltage on a boosted node, the top switches' bootstrap included (the project's own row) | 1.383 V (1.391 V with a 50 Ω source stepping −FS to +FS, outside CI; schematic 1.387 and 1.428 V) | at most 1.5 V | ff_1p32V_85C | convert bench, and the boost_step bench (doc/crossings.md) |
| Boosted gates down to a tenth of VDDA before the drivers turn on (the project's own row) | 0.26 ns least (schematic 0.59 ns) | at least 0 | ss_1p08V_m40C | convert bench |
| Model against transistors on the eight DC conversions | 0 LSB at every corner | at most 1 LSB | all four | model and extracted core |
| Controller against the model's frames, test mode and PD mid-frame included | 0 failed of 399 frames | 0 | | RTL in Icarus |
| Controller outputs unknown after PD, from power-up and mid-frame | 0 | 0 | | RTL in Icarus |
| Controller setup and hold slack, slow and fast Liberty, 5 % derate | 1.452 ns and 0.069 ns | at least 0 | | routed, 172 cells |
| Controller detailed-route violations | 0 | 0 | | routed |
| Top plate past VDDA or below VSS over the eight conversions, both full-scale polarities (the project's own row) | 0.064 V (0.064 V ss hot, −0.060 V tt, −0.178 V ff, negative inside the rails; schematic 0.111 V) | at most 0.15 V (design review R5) | ss_1p08V_m40C (worst of four) | extracted |
| Top plates' drift over a search after a full-scale MSB trial (the project's own row) | 0.016 LSB worst (0.009 to 0.016 LSB; schematic 0.012 worst) | at most 0.25 LSB | every corner | hold bench, extracted |
| The converter's transitions on transistors, ten from 1/2 to 254/255 (outside CI) | 0.21 LSB worst at typical (1/2), 0.23 LSB at ss_1p08V_m40C, on the schematic blocks; not rerun on the extracted core (signoff/pending) | 0.25 LSB (the project's goal) | tt_1p20V_27C, ss_1p08V_m40C | transitions bench (doc/crossings.md) |
| Each drawn block alone: DRC, LVS and its own row | 0 DRC errors and an LVS match in all six cells; bit weights 0.023 LSB (at most 0.1), drivers' settling 2.68 ns (at most 10) and levels within 43 µV (at most 10 mV), sampler Δτ 0.81 ns (at most 1.0), bootstrap gate drive 0.990 V (at least 0.85), timing gap 1.58 ns (at least 0.3), comparator decision 1.79 ns (at most 3) | | worst of four | `signoff run` of signoff/cdac.toml, comparator.toml, driver.toml, sampler.toml and timing.toml, same CI run |
| Core as placed, six cells, no wires between them yet | 186.9 µm × 208.5 µm; array 142.7 × 80.5, drivers 155.9 × 53.0, sampler 143.3 × 12.6, timing 64.1 × 12.5, comparator 24.5 × 35.2, bootstrap 17.8 × 19.3 (three of them) | | | layout/runsar_core.py |
| LU.b and wide-metal spacing, the project's own script | 0 violations in every drawn cell | 0 | | `make kit-rules`, same CI run |
| Planted faults | all five caught: the crossed comparator via by lvs, two bit-6 array units wired to bit 5 by lvs, the drivers' N bit-6 slip by driver_levels (the N bit-6 plate 1 V from its rail), the bootstrap capacitor's lower plate on VSS by bootstrap_gate_drive and by model_sndr_typical (41.32 dB), DONE in test frames by logic_bench (106 frames) | | | the configurations that hold them, same CI run |

The runs at the crossings of the ranges, the test-mode window, the five-sample mismatch runs, the bootstraps' own bench and the stiff-source step, all on the extracted core, are in doc/crossings.md.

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
| convert | whole core with the controller in d_cosim, eight DC conversions from PD release, currents, MSB settling, top-plate excursions, the boosted devices' largest voltages and the gates' fall before DRIVE, CMP check, and beside them the model's block simulations, its codes for the same inputs and its sine at that corner | 814 s tt_1p20V_27C, 984 s ss_1p08V_m40C, 858 s ss_1p08V_85C, 914 s ff_1p32V_85C | about its CPU time |
| midscale | the converter's own 127/128 transition over two-frame whole-core runs in normal mode, at ss_1p08V_m40C, ss_1p08V_85C and ff_1p32V_85C (typical comes from the testmode bench's normal search), a pair of runs at the expected trip placed by the top-plate difference, widened until it brackets the trip at 0.05 LSB | 434 s ss_1p08V_m40C, 406 s ss_1p08V_85C (3 runs each), 782 s ff_1p32V_85C (5 runs) | about half its CPU time, two runs at once |
| testmode | the same search in normal and test mode at typical, three runs each | 735 s | about half its CPU time |
| model | the model's block simulations (array, sampler, comparator offset, decision time at two levels, noise), then a 4096-point sine and the static transfer, the nominal sample and ten mismatch samples at typical | 98 to 144 s a sample | about its CPU time |
| logic | the controller in Icarus against 399 frames written by the model's SAR search with an ideal comparator | 0.4 s | 0.8 s |
| reset | the controller in Icarus from power-up and from PD mid-frame, every output checked for X and Z | 0.1 s | 0.3 s |
| hold | the core without the controller, a +FS and a −FS input sampled, the MSB trial held for the eight periods of a search with the comparator idle, the top plates' drift and the top switches' fall before TRACKB | about its wall time, one ngspice run | 33 to 40 s a corner |
| cdac_weights | the drawn array alone, each bit's capacitance to its top plate from one AC run a side, against its weight | under 1 s a corner | under 1 s |
| driver_settle | the drawn drivers alone on plates of MIM, every plate stepped up and down by the code with DRIVE high, settling to 1 mV | about its wall time, one ngspice run | 13 to 17 s a corner |
| sampler_tau | the drawn sampler and its three bootstraps alone on the drawn array's plate loads, a 0 to 1 V ramp, each plate's delay at five levels and the least boosted gate drive | about its wall time, one ngspice run | 2 to 3 s a corner |
| timing_phases | the drawn timing block alone on its loads' gates and wires, one sampling instant and one restart of tracking, the six break-before-make gaps | about its wall time, one ngspice run | about 2 s a corner |
| transitions (outside CI) | ten transitions searched at once over runs of many frames from PD release, whole code judged, 0.05 LSB | about 80 CPU-minutes a corner | about 40 minutes on two cores |
| flow | the controller through the kit's stock OpenROAD flow, OpenSTA on the routed database at the slow and fast Liberty corners with a 5 % derate, PD releases in a gate-level Icarus run with the routed delays, the cells' supply pins in the flow's CDL netlist, and on that netlist with the kit's cell netlists the power-down current and one frame of conversion | 601 s | about its CPU time |

The CPU times of the command benches (convert, midscale, testmode, model, logic, reset, flow) are those of the sign-off run in the CI run pinned to two cores on a fresh clone of commit eb4653b, the user plus system time of the bench and every simulation it ran, which each bench prints as `cpu_s`. The deck benches (decision, offset, hold) print none; each is one single-threaded ngspice run, so its CPU time is about its wall time, and their times above are from the CI run on commit e5d9699, where the comparator was the same and the hold bench's core was schematic. The four benches of the drawn blocks take under a minute of CPU together at the four corners.

Before any whole-core row moved to the extracted core, one convert run on it was timed. `signoff sim signoff/runsar.toml convert` at the four corners on the circuits of commit 4609433, four at once on eight cores, took 811, 1010, 839 and 835 s of CPU at tt_1p20V_27C, ss_1p08V_m40C, ss_1p08V_85C and ff_1p32V_85C, against 745, 803, 688 and 755 s on the schematic blocks in the CI run on commit e5d9699, so about 17 % more. The whole CI run on a fresh clone of commit 4609433, on eight cores, then took 159.3 CPU-minutes and 32.8 minutes, over the budget of 150, with every row and fault met. One change brought it back: the drivers' planted slip moved from the whole core's conversion_typical, where it cost a convert run of about 900 s, to the drivers' own configuration, where a level row of their own bench catches it in four runs of about 15 s.

In the CI run pinned to two cores (`taskset -c 0,1 bash .ci/run`) on a fresh clone of commit eb4653b, the spec check of signoff/runsar.toml took 4150 s and its two planted faults 106 s. The whole .ci/run took 146.0 CPU-minutes and 75.3 minutes, against the budget of 150 CPU-minutes and CI's 120 minutes on two cores. The largest shares are the four convert runs (59.5 CPU-minutes), the midscale and testmode searches (39.3), the eleven model runs (20.3) and the flow bench (10.0). That leaves 4 CPU-minutes, under 3 % of the budget. The same circuits on eight cores (the CI run on a fresh clone of commit 46ac580, which changes only documents, on an otherwise idle machine) took 156.9 CPU-minutes and 25.2 minutes, over the budget by 6.9 CPU-minutes, so the extracted core does not fit the budget on every machine, and signoff/pending lists it (ci_cpu_budget). The previous submission's CI run also took 6.5 % more CPU on the machine that judged it than this machine measured. The next savings in sight are the model's array block simulation, which runs 668 ns of the whole core in every model and convert run (about 50 s each, 15 runs), and the midscale search's first pair, which missed the trip at ff_1p32V_85C and cost two more runs.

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
