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

The comparator and SR latch are drawn (doc/comparator.md) and every comparator figure is simulated on their extracted netlist. The other blocks are schematics with estimated wire loads. Unless the row says otherwise, each figure is from `signoff run signoff/runsar.toml` in the CI run on a fresh clone of commit fd0dd01, at the corner named. That run ends SIGNOFF OPEN because the rows in `signoff/pending` are not built yet. `signoff run signoff/comparator.toml` in the same CI run ends SIGNOFF PASS.

| Figure | Value | Limit | Corner | Source |
|---|---|---|---|---|
| Decision time at 1 mV, clock edge to SR output | 1.79 ns (tt 1.11, ss hot 1.76, ff 0.86) | at most 3 ns | ss_1p08V_m40C (worst of four) | extracted |
| Decision time at the slow corners (stretch) | 1.79 ns, missed | at most 1.5 ns | ss_1p08V_m40C | extracted |
| Comparator offset sigma, 30 fixed-seed samples | 2.28 mV | at most 4 mV (stretch 3 mV, met) | tt_1p20V_27C | extracted |
| Worst code error, eight DC conversions from PD release | 1 LSB | at most 3 LSB | ff_1p32V_85C (0 LSB at the other three) | extracted comparator, other blocks schematic |
| The converter's own 127/128 transition (midscale bench, the project's own row) | 0.047 LSB (−0.37 mV at both ss corners, +0.37 mV at ff, −0.12 mV at tt) | at most 0.5 LSB | ss_1p08V_m40C (worst of four) | extracted comparator, other blocks schematic |
| VDDA plus VREF current converting at 2 MS/s | 9.58 µA (VDDA 6.72, VREF 2.85) | at most 30 µA | tt_1p20V_27C | extracted comparator, other blocks schematic |
| Power-down current, VDDA plus VREF plus VDDD buffers | 0.32 µA | at most 2 µA | ff_1p32V_85C | extracted comparator, other blocks schematic |
| Test-mode trip at code 128 against the normal 127/128 transition | 0 LSB (both at −0.12 mV, 0.05 LSB resolution) | at most 0.5 LSB | tt_1p20V_27C | extracted comparator, other blocks schematic |
| Highest top plate during the conversions | 1.376 V, 0.296 V above VDDA for about 1 ns (pending msb_drive_overshoot) | VDDA + 0.15 V (design review R5) | ss_1p08V_m40C | extracted comparator, other blocks schematic |
| Comparator layout | 0 DRC errors, LVS match, 864 µm² | | | `signoff run signoff/comparator.toml`, same CI run |
| LU.b and wide-metal spacing, the project's own script | 0 violations | 0 | | `make kit-rules`, same CI run |
| SNDR at −1 dBFS (model) | not built | at least 46 dB | | |

The test-mode searches were changed after fd0dd01 so that each run stops at the judged edge. `signoff sim signoff/runsar.toml testmode --corner tt_1p20V_27C` on commit 89da9b8 gave the same figures as the CI run (both transitions at −0.12 mV, 0 LSB apart). The runs at the crossings of the ranges, the test-mode window and the five-sample mismatch runs are in doc/crossings.md.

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
| decision | comparator and SR latch at ±1 mV, latch preset to the opposite state, worst polarity, operating point of the input pair from replica fingers in the bench | 69 s tt_1p20V_27C, 69 s ss_1p08V_m40C, 65 s ss_1p08V_85C, 57 s ff_1p32V_85C |
| offset | one mismatch sample a run, trip point from one input ramp | 139 to 177 s a sample |
| convert | whole core with the controller in d_cosim, eight DC conversions from PD release, currents, MSB settling, top-plate excursions, CMP check | 903 s tt_1p20V_27C, 904 s ss_1p08V_m40C, 869 s ss_1p08V_85C, 909 s ff_1p32V_85C |
| midscale | the converter's own 127/128 transition, bisected over two-frame whole-core runs in normal mode, every corner | 1186 s tt_1p20V_27C, 1192 s ss_1p08V_m40C, 1114 s ss_1p08V_85C, 916 s ff_1p32V_85C |
| testmode | bisection over two-frame whole-core runs in normal and test mode, at typical | 1685 s for both searches |

Run times are the wall-clock times of each run folder in the sign-off run of the CI run on a fresh clone of commit fd0dd01, on eight cores with up to eight simulations at once, and they grow when other simulations share the machine. In that run the spec check of signoff/runsar.toml took 2342 s, its planted fault 549 s (one convert run at typical), the checks of signoff/comparator.toml 64 s together, and the whole CI run 49.5 minutes, over the 30 minutes that CI aims at. The midscale bench at four corners and the fault's convert run are what was added. After that run the test-mode searches were changed to run both ends of a search at once and to stop each run after the judged edge near 0.96 µs in place of 1.3 µs, which shortens the testmode and midscale benches.

## Use

The project needs `signoff`, the sign-off command installed on this machine, with ngspice 45, Icarus Verilog, KLayout 0.30 and the IHP SG13G2 kit under `PDK_ROOT`. Only a run whose last line is `SIGNOFF PASS` is signed off.

Set up and run a conversion at typical:

```sh
python3 -m pip install -r requirements.txt && make all && signoff sim signoff/runsar.toml convert --corner tt_1p20V_27C
```

Run the tests, the RTL test and the whole sign-off, as CI does:

```sh
make check
```

`make check` builds the DAC netlist, the controller image and the comparator's GDS from source, runs the directed RTL test and pytest, counts the comparator's LU.b and wide-metal spacing violations with the project's own script (`make kit-rules`, which fails on any), then runs `signoff run` on every configuration in `signoff/` (signoff/comparator.toml, then signoff/runsar.toml) and prints `signoff/pending`.

Outside CI, `make crossings` runs the shortest bench of each block at the crossings of the supply and temperature ranges, the test-mode window runs and the five-sample mismatch runs (doc/crossings.md), and `make layout-plot` redraws doc/runsar_comparator_layout.png from the built GDS.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one hand-written SPICE subcircuit a block, and runsar_core, which joins them |
| scripts/ | the generator of circuits/runsar_cdac.sp |
| rtl/ | the controller and its co-simulation wrapper |
| benches/ | ngspice decks and the co-simulation fragment |
| runsar/ | measurement code and the benches' post scripts |
| layout/ | the comparator's KLayout script, its picture script and the kit-rule script |
| tests/ | pytest tests, the RTL test, test inputs in tests/cases/ and the planted faults in tests/faults/ |
| signoff/ | the sign-off configurations, their limits and the pending list |
| crossings/ | the configuration of the runs at the crossings, outside CI |
| doc/ | design notes, the crossings, the design review and the design failures |
