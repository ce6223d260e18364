# runsar datasheet

runsar is an 8-bit, 2 MS/s successive-approximation ADC hard macro for a microcontroller's general-purpose analog input, on IHP SG13G2 with sg13_lv devices. The differential input (±1.0 V full scale) is sampled on the bottom plates of a binary-weighted cap_cmim DAC, 256 units of 1.5 µm × 1.5 µm a side, through CMOS transmission gates, while the top plates sit at VCM. The top switches open first and set the sampling instant. Inverter drivers then switch each bottom plate between VREF and ground, and a Lewis-Gray dynamic latch without a preamplifier decides each bit straight from the top plates. A NAND SR latch holds the decision, and a synchronous controller runs the search.

A conversion takes twelve periods of the 24 MHz clock. The input is tracked for four periods, held at a rising edge, and resolved MSB first over the next eight, and CODE is registered with a one-clock DONE pulse. Power-down is the tracking state with every clocked node stopped. PD release is synchronised on two clock edges, so the first frame after release is an ordinary conversion with its full tracking time, and its code is valid.

In test mode each frame samples the input, puts the test code TC on the DAC and fires the comparator once. CMP then shows whether the input lies above that code's level, so a production tester that ramps the input finds the trip point of any code.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| VINP, VINN | in | 0 to VREF each, common mode VREF/2 | differential input, ±1.0 V full scale |
| VREF | reference | 1.0 V | DAC reference |
| VCM | in | 0.70 V | top-plate level and comparator common mode |
| CLK | in | VDDD | 24 MHz clock |
| PD | in | VDDD, asynchronous | power-down, active high |
| TM | in | VDDD | test mode, taken at the end of each frame |
| TC[7:0] | in | VDDD | test code |
| CODE[7:0] | out | VDDD | result, CODE = floor(Vin/LSB) + 128 with LSB = 7.8125 mV, clipped to 0 and 255 |
| DONE | out | VDDD | one-clock pulse when CODE is new, never in a test frame |
| CMP | out | VDDD | the comparator's last decision, passed through the controller without a register |
| VDDA | supply | 1.08 to 1.32 V | analog core |
| VDDD | supply | 1.08 to 1.32 V | controller |
| VSS | ground | 0 V | shared ground |

PD is the only reset. Every output is known as soon as PD is asserted (the reset bench checks this from power-up and from PD asserted mid-frame), and CODE reads 0 until the first conversion after release.

## Operating conditions

| Quantity | Range | Note |
|---|---|---|
| VDDA, VDDD | 1.08 to 1.32 V | one supply, at most 50 mV between the two, because VDDD-level controls drive gates on VDDA without level shifters |
| Temperature | −40 to 85 °C | |
| VREF | 1.0 V | every figure below is at 1.0 V |
| VCM | 0.70 V | chosen for the comparator's headroom at ss, 1.08 V, −40 °C |
| Input | 0 to VREF on each pin, common mode VREF/2 | the drivers switch complementarily, so the comparator sees VCM only at this common mode |
| Source impedance | 1 kΩ a side in every bench | see the input section for the largest source that settles |
| Clock | 24 MHz, edges of 1 ns | through 50 Ω in the benches |
| Test-mode input | within 1.0 V of the trip point of the code under test | keeps the top plates inside the swing of a normal MSB trial |

## Figures

Each figure names its source (model, schematic, or extracted layout) and the run that made it. In every run the comparator and SR latch are simulated on their extracted netlist, and the other analog blocks are schematics with estimated wire loads. Unless a row says otherwise, the run is `signoff run signoff/runsar.toml` in CI_RUN.

CI_TABLE

The model's SNDR is for a −1 dBFS coherent sine at 999.5 kHz, 4096 samples at 2 MS/s, with the comparator's noise, the top plates' sampled noise, each bottom plate's tracking delay against its input, the array's measured weights and the comparator's offset all taken from block simulations in the same run.

## Dynamic performance by corner

The agreement bench runs the model at every corner with that corner's own block simulations, which gives the model's SNDR at the slow corners beside the typical row, and the sampler's spread of delay over the input range (Δτ, the largest over the eighteen bottom plates).

CORNER_TABLE

## Input

The input is sampled on 256 units of about 3.6 fF a side, about 0.92 pF of cap_cmim plus wiring and the gates' junctions, through the bottom-plate gates (the MSB's is 3 µm NMOS and 6 µm PMOS). The source sees this capacitance switched on at the start of each tracking phase, with the charge of the previous conversion's bottom-plate levels on it.

The tracking phase lasts four clock periods less the break-before-make sequence, about 160 ns. To settle a full-scale step (2 V differential) to 0.5 LSB, the time constant must stay under 160 ns / ln(512) = 26 ns. With about 1.0 pF a side and the bottom-plate gates' own share (SOURCE_GATE), the source may be up to about SOURCE_LIMIT a side. This is a hand calculation from the block figures, not a simulated row.

The delay of each bottom plate behind its input, and its change over the input range, are the sampler's block figures above. Δτ becomes third-order distortion of a sine, which the model includes.

## Noise

ngspice has no periodic noise analysis, and its devices are silent in transient, so both noise figures are estimates from .noise. The comparator's is the input pair's gate-referred noise at its bias at the onset of regeneration (tail and drain voltages from the model's own decision run), integrated from 2 MHz to 1/(2T), where T is the time from LATCH to that onset (NOISE_T at typical). The latch devices' own noise, referred to the gates by G = 0.48, is left out. The top plates' noise is the integrated .noise of the top-plate difference in the tracking state, which the top switches hold when they open. Both are referred to the input by the array's gain.

## Wake-up and power-down

The first conversion after PD release is valid. The release is synchronised on two clock edges, and the first code is registered 14 clock edges after release (0.58 µs). The convert bench releases PD between clock edges and checks all eight conversions from the first.

In power-down no analog node toggles. POWERDOWN_TEXT

## Test mode

With TM high at the end of a frame, the next frame is a test frame. The DAC takes TC at the sampling edge, the comparator fires once, and CMP holds that decision until the next firing. DONE stays low and CODE keeps its value. The test-mode trip point at code 128 equals the normal 127/128 transition within the testmode_trip row above. The input must stay within 1.0 V of the trip point of the code under test (design review R5). At the window edges, TC = 0 and 255 at ss_1p08V_m40C and ff_1p32V_85C, the top plates stayed within 0.127 V of the rails and the normal frame after each test frame converted within 1 LSB (doc/crossings.md).

## Plots

The plots are made by `make datasheet-plots`, which runs the benches named in each caption into build/datasheet/ and draws them with scripts/plot_datasheet.py.

PLOTS

## Known limits

KNOWN_LIMITS
