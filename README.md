# runsar

runsar is an 8-bit, 2 MS/s successive-approximation ADC hard macro for a microcontroller's general-purpose analog input, on IHP SG13G2 with sg13_lv devices. The differential input (±1.0 V full scale) is sampled on the bottom plates of a binary-weighted cap_cmim DAC while the top plates sit at VCM. A Lewis-Gray dynamic latch with no preamplifier decides each bit straight from the top plates, a NAND SR latch holds the decision, and a synchronous SystemVerilog controller runs the search. One conversion takes twelve periods of the 24 MHz clock. Power-down is the tracking state with every clocked node stopped, so the first frame after PD release is an ordinary conversion. A test mode lets a production tester find the trip point of any code.

```
 VCM ────────────► top switches ──────────────┐ TOPP, TOPN
 VINP, VINN ─► sampler (a TG per bottom plate)─┤
                                   cdac (2 x 256 units)
 VREF ────────► drivers (tri-state, per bit) ──┘        │
                                                        ▼
 CLK, PD ─► timing ── top, track, drive, latch ──► comparator ─► SR latch ─► CMP
                ▲                                                   │ decision
                └── sample, fire ◄── SAR logic ◄────────────────────┘
                                      │ dac[7:0]
  TM, TC[7:0] ───────────────────────►│ CODE[7:0], DONE
```

## Results

The comparator and SR latch are drawn (doc/comparator.md) and every comparator figure is simulated on their extracted netlist. The other analog blocks are schematics with estimated wire loads, and the controller runs as its RTL inside the whole-core benches. Unless the row says otherwise, each figure is from `signoff run signoff/runsar.toml` in the CI run on a fresh clone of commit 88dd835, at the corner named. That run ends SIGNOFF PASS, as does `signoff run signoff/comparator.toml` in the same run. The open items of the project are in `signoff/pending`, and the datasheet (doc/datasheet.md) gives every figure with its source.

| Figure | Value | Limit | Corner | Source |
|---|---|---|---|---|
| Decision time at 1 mV, clock edge to SR output | 1.79 ns (tt 1.11, ss hot 1.76, ff 0.86) | at most 3 ns | ss_1p08V_m40C (worst of four) | extracted |
| Decision time at the slow corners (stretch) | 1.79 ns, missed | at most 1.5 ns | ss_1p08V_m40C | extracted |
| Comparator offset sigma, 30 fixed-seed samples | 2.28 mV | at most 4 mV (stretch 3 mV, met) | tt_1p20V_27C | extracted |
| Worst code error, eight DC conversions from PD release | 1 LSB | at most 3 LSB | ff_1p32V_85C (0 LSB at the other three) | extracted comparator, other blocks schematic |
| The converter's own 127/128 transition (midscale bench, the project's own row) | 0.047 LSB (−0.37 mV at both ss corners, +0.37 mV at ff, −0.12 mV at tt) | at most 0.5 LSB | ss_1p08V_m40C (worst of four) | extracted comparator, other blocks schematic |
| VDDA plus VREF current converting at 2 MS/s | 9.58 µA (VDDA 6.72, VREF 2.85) | at most 30 µA | tt_1p20V_27C | extracted comparator, other blocks schematic |
| Power-down current, VDDA plus VREF plus VDDD buffers | 0.32 µA | at most 2 µA | ff_1p32V_85C | extracted comparator, other blocks schematic |
| The routed controller's VDDD current in power-down | 1.90 µA, so 2.06 to 2.22 µA for the macro, not met (pending controller_powerdown_vddd) | the 2 µA above | ff_1p32V_85C | routed netlist on the kit's cell netlists, `make powerdown` on commit 88dd835 |
| Test-mode trip at code 128 against the normal 127/128 transition | 0 LSB (both at −0.12 mV, 0.05 LSB resolution) | at most 0.5 LSB | tt_1p20V_27C | extracted comparator, other blocks schematic |
| SNDR at −1 dBFS, 999.5 kHz, ten mismatch samples | 48.49 dB worst (48.49 to 48.75, ENOB 7.76, SFDR 61.2 dB) | at least 46 dB | tt_1p20V_27C | model |
| SNDR at the other corners (no row) | 32.7 dB ss_1p08V_m40C, 45.1 dB ss_1p08V_85C, 48.6 dB ff_1p32V_85C (pending sampler_slow_corners) | | | model, agreement bench |
| Model against transistors on the eight DC conversions | 1 LSB | at most 1 LSB | ff_1p32V_85C (0 at the other three) | model and schematic |
| Controller against the model's frames, test mode and PD mid-frame included | 0 failed of 399 frames | 0 | | RTL in Icarus |
| Controller outputs unknown after PD, from power-up and mid-frame | 0 | 0 | | RTL in Icarus |
| Controller setup and hold slack, slow and fast Liberty, 5 % derate | 1.393 ns and 0.068 ns | at least 0 | | routed, 171 cells |
| Controller detailed-route violations | 0 | 0 | | routed |
| Highest top plate during the conversions | 1.376 V, 0.296 V above VDDA for about 1 ns (pending msb_drive_overshoot) | VDDA + 0.15 V (design review R5) | ss_1p08V_m40C | extracted comparator, other blocks schematic |
| Comparator layout | 0 DRC errors, LVS match, 864 µm² | | | `signoff run signoff/comparator.toml`, same CI run |
| LU.b and wide-metal spacing, the project's own script | 0 violations | 0 | | `make kit-rules`, same CI run |
| Planted faults | all four caught: the crossed via by lvs, the driver slip by conversion_typical (32 LSB), the tenth-width sampler gate by sndr (44.08 to 46.10 dB), DONE in test frames by logic_bench (106 frames) | | | both configurations, same CI run |

The runs at the crossings of the ranges, the test-mode window and the five-sample mismatch runs are in doc/crossings.md.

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

| Bench | Purpose | Run time of one run |
|---|---|---|
| decision | comparator and SR latch at ±1 mV, latch preset to the opposite state, worst polarity, operating point of the input pair from replica fingers in the bench | 33 s tt_1p20V_27C, 33 s ss_1p08V_m40C, 34 s ss_1p08V_85C, 32 s ff_1p32V_85C |
| offset | one mismatch sample a run, trip point from one input ramp | 86 to 104 s a sample |
| convert | whole core with the controller in d_cosim, eight DC conversions from PD release, currents, MSB settling, top-plate excursions, CMP check | 642 s tt_1p20V_27C, 652 s ss_1p08V_m40C, 645 s ss_1p08V_85C, 696 s ff_1p32V_85C |
| midscale | the converter's own 127/128 transition, bisected over two-frame whole-core runs in normal mode, every corner | 884 s tt_1p20V_27C, 820 s ss_1p08V_m40C, 762 s ss_1p08V_85C, 736 s ff_1p32V_85C |
| testmode | bisection over two-frame whole-core runs in normal and test mode, at typical | 1017 s for both searches |
| model | the model's block simulations (array, sampler, comparator offset, decision time at two levels, noise), then a 4096-point sine and the static transfer, ten mismatch samples at typical | 207 to 299 s a sample |
| agreement | its own eight-conversion DC run beside the same block simulations, the model's codes against the transistors', and the model's sine at that corner | 665 to 707 s a corner |
| logic | the controller in Icarus against 399 frames written by the model's SAR search with an ideal comparator | 1 s |
| reset | the controller in Icarus from power-up and from PD mid-frame, every output checked for X and Z | under 1 s |
| flow | the controller through the kit's stock OpenROAD flow, then OpenSTA on the routed database at the slow and fast Liberty corners with a 5 % derate | 164 s |

Run times are the wall-clock times of each run folder in the sign-off run of the CI run on a fresh clone of commit 88dd835, on eight cores with up to eight simulations at once, and they grow when other simulations share the machine. In that run the spec check of signoff/runsar.toml took 2103 s, its three planted faults 832 s (one convert run and the ten model samples, which dominate), and the whole CI run 52.5 minutes, over the 30 minutes that CI aims at. The model's ten samples, the agreement bench's own DC run at every corner and the sampler fault's rerun of the model bench are what this adds to the earlier 39 minutes.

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

`make check` builds the DAC netlist, the controller image and the comparator's GDS from source, runs the directed RTL test and pytest, counts the comparator's LU.b and wide-metal spacing violations with the project's own script (`make kit-rules`, which fails on any), then runs `signoff run` on every configuration in `signoff/` (signoff/comparator.toml, then signoff/runsar.toml) and prints `signoff/pending`.

Outside CI, `make crossings` runs the shortest bench of each block at the crossings of the supply and temperature ranges, the test-mode window runs and the five-sample mismatch runs (doc/crossings.md), and `make layout-plot` redraws doc/runsar_comparator_layout.png from the built GDS. `make flow` takes the controller through the kit's OpenROAD flow into build/flow, `make powerdown` simulates the routed controller on the kit's standard-cell netlists in power-down at ff, 1.32 V, 85 °C, and `make datasheet-plots` reruns the model, a decision sweep and the offset samples into build/datasheet and redraws the datasheet's plots.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one hand-written SPICE subcircuit a block, and runsar_core, which joins them |
| scripts/ | the generator of circuits/runsar_cdac.sp and the datasheet's plot script |
| rtl/ | the controller and its co-simulation wrapper |
| flow/ | the controller's OpenROAD flow settings, its run script and the power-down simulation of the routed netlist |
| benches/ | ngspice decks and the co-simulation fragment |
| runsar/ | measurement code, the benches' post scripts and commands, the behavioural model and its block simulations |
| layout/ | the comparator's KLayout script, its picture script and the kit-rule script |
| tests/ | pytest tests, the controller's directed, self-checking and reset testbenches, test inputs in tests/cases/ and the planted faults in tests/faults/ |
| signoff/ | the sign-off configurations, their limits and the pending list |
| crossings/ | the configuration of the runs at the crossings, outside CI |
| doc/ | the datasheet, design notes, the model, the crossings, the design review and the design failures |
