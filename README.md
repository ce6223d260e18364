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

Every figure below is from `signoff run signoff/runsar.toml` in the CI run on a fresh clone of commit afd3e9e, on the schematics with estimated wire loads (no block is drawn yet), at the corner named. The run ends SIGNOFF OPEN because the rows in `signoff/pending` are not built yet.

| Figure | Value | Limit | Corner |
|---|---|---|---|
| Decision time at 1 mV, clock edge to SR output | 1.57 ns | at most 3 ns | ss_1p08V_m40C (worst of four) |
| Decision time at the slow corners (stretch) | 1.57 ns, missed | at most 1.5 ns | ss_1p08V_m40C |
| Comparator offset sigma, 30 fixed-seed samples | 2.69 mV | at most 4 mV (stretch 3 mV) | tt_1p20V_27C |
| Worst code error, eight DC conversions from PD release | 1 LSB | at most 3 LSB | tt_1p20V_27C and ff_1p32V_85C (0 LSB at both ss corners) |
| VDDA plus VREF current converting at 2 MS/s | 8.87 µA (VDDA 6.06, VREF 2.82) | at most 30 µA | tt_1p20V_27C |
| Power-down current, VDDA plus VREF plus VDDD buffers | 0.32 µA | at most 2 µA | ff_1p32V_85C |
| Test-mode trip at code 128 against the normal 127/128 transition | 0 LSB (both at 4.03 mV, 0.05 LSB resolution) | at most 0.5 LSB | tt_1p20V_27C |
| SNDR at −1 dBFS (model) | not built | at least 46 dB | |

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
| decision | comparator and SR latch at ±1 mV, latch preset to the opposite state, worst polarity, operating point of the input pair | 32 s tt_1p20V_27C, 29 s ss_1p08V_m40C, 24 s ss_1p08V_85C, 24 s ff_1p32V_85C |
| offset | one mismatch sample a run, trip point from one input ramp | 63 to 83 s a sample |
| convert | whole core with the controller in d_cosim, eight DC conversions from PD release, currents, MSB settling, CMP check | 490 s tt_1p20V_27C, 502 s ss_1p08V_m40C, 447 s ss_1p08V_85C, 469 s ff_1p32V_85C |
| testmode | bisection over two-frame whole-core runs in normal and test mode, at typical | 16 min for both searches |

Run times are the wall-clock times of each run folder in the sign-off run of the CI run on a fresh clone of commit afd3e9e, on eight cores with up to seven simulations at once; they grow when other simulations share the machine. That whole spec check took 1258 s, and the whole CI run 21 min.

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
