# runsar datasheet

runsar is an 8-bit, 2 MS/s successive-approximation ADC hard macro for a microcontroller's general-purpose analog input, on IHP SG13G2 with sg13_lv devices. The differential input (±1.0 V full scale) is sampled on the bottom plates of a binary-weighted cap_cmim DAC, 256 units of 1.5 µm × 1.5 µm a side, through CMOS transmission gates whose NMOS halves are driven by a bootstrap on each side, while the top plates sit at VCM. The top switches, NMOS on a third bootstrap, open first and set the sampling instant. Inverter drivers then switch each bottom plate between VREF and ground, and a Lewis-Gray dynamic latch without a preamplifier decides each bit straight from the top plates. A NAND SR latch holds the decision, and a synchronous controller runs the search.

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

Each figure names its source (model, or extracted layout) and the run that made it. Every analog block is drawn and simulated on its extracted netlist (capacitance only), and the wires between blocks are estimates from the core as placed (section Layout). Unless a row says otherwise, the run is `signoff run signoff/runsar.toml` in the CI run pinned to two cores on a fresh clone of commit eb4653b, which ended SIGNOFF PASS. Where a figure moved when the blocks were drawn, the figure of the schematic blocks, from the CI run on commit e5d9699, is given beside it.

| Figure | Value | Limit | Corner | Source |
|---|---|---|---|---|
| Decision time at 1 mV, clock edge to SR output | 1.79 ns (tt 1.11, ss hot 1.76, ff 0.85) | at most 3 ns | ss_1p08V_m40C, worst of four | extracted |
| Decision time at the slow corners (stretch) | 1.79 ns, missed | at most 1.5 ns | ss_1p08V_m40C | extracted |
| Comparator offset sigma, 30 fixed-seed samples | 2.30 mV (mean +0.32 mV, trip search at 0.31 mV resolution) | at most 4 mV, stretch 3 mV (met) | tt_1p20V_27C | extracted |
| Worst code error, eight DC conversions from PD release | 0 LSB at every corner | at most 3 LSB | all four | extracted |
| The same at typical | 0 LSB | at most 3 LSB | tt_1p20V_27C | extracted |
| The converter's own 127/128 transition (the project's own rows; typical from the testmode bench's normal search) | 0.10 LSB (+0.78 mV at ff, +0.39 mV at the other three, each the centre of a 0.05 LSB bracket) | at most 0.5 LSB | ff_1p32V_85C, worst of four | extracted |
| VDDA plus VREF current at 2 MS/s, controller excluded | 20.52 µA (VDDA 10.20, VREF 10.32; schematic 11.27, VDDA 7.96, VREF 3.31) | at most 30 µA | tt_1p20V_27C | extracted |
| The bootstraps' share of it | 0.36 µA (0.44 µA at ff_1p32V_85C) | | tt_1p20V_27C | the bootstrap bench, outside CI (doc/crossings.md) |
| Power-down current, VDDA plus VREF plus the bench's VDDD interface buffers | 0.44 µA (VDDA 0.276, buffers 0.161) | at most 2 µA | ff_1p32V_85C | extracted |
| The bootstraps' share of it | 0.008 µA | | ff_1p32V_85C | the bootstrap bench, outside CI |
| The routed controller's own VDDD current in power-down (the project's own row) | 1.29 µA, all of it leakage | at most 1.5 µA | ff_1p32V_85C | routed netlist on the kit's cell netlists, flow bench |
| The whole macro in power-down, analog core plus controller | 1.57 µA (1.73 µA with the bench's VDDD interface buffers) | at most 2 µA | ff_1p32V_85C | the two rows above |
| The routed controller's own VDDD current over one frame of conversion | 27.3 µA | | tt, VDDD 1.15 V, 27 °C | routed netlist on the kit's cell netlists, flow bench |
| Supply pins of the routed controller's cells off VDD or VSS (the project's own row) | 0 | 0 | | the flow's CDL netlist, flow bench |
| PD released 0 to 0.5 ns before a rising CLK edge in 50 ps steps and at four clear phases, first frame wrong | 0 of 30 (15 at each Liberty corner) | 0 | slow and fast | routed netlist with its SDF delays in Icarus, flow bench |
| Test-mode trip at code 128 against the normal 127/128 transition | 0 LSB (both at +0.39 mV, 0.05 LSB brackets) | at most 0.5 LSB | tt_1p20V_27C | extracted |
| SNDR, −1 dBFS sine near Nyquist, ten mismatch samples | 48.63 dB worst (48.63 to 48.89; schematic 48.69 worst) | at least 46 dB | tt_1p20V_27C | model |
| SNDR at the nominal sample, every corner (the project's rows) | 48.43 dB worst (48.43 to 48.68; typical 48.65 from the model bench's nominal run; schematic 48.55 worst) | at least 46 dB | ss_1p08V_m40C | model, model bench and convert bench |
| ENOB | 7.80 bit worst | | tt_1p20V_27C | model |
| SFDR, set by HD3 | 66.1 dB worst (THD −63.8 dB) | | tt_1p20V_27C | model |
| INL, end-point fit | 0.109 LSB worst | | tt_1p20V_27C, ten samples | model |
| Transition error on transistors, ten transitions from 1/2 to 254/255 | 0.21 LSB worst (1/2; 0.23 LSB at ss_1p08V_m40C) | | tt_1p20V_27C | transitions bench on commit 314113e, outside CI (doc/crossings.md) |
| DNL | 0.172 LSB worst | | tt_1p20V_27C, ten samples | model |
| Model against transistors, eight DC conversions | 0 LSB | at most 1 LSB | all four | model and extracted core |
| Controller against the model's frames | 0 failed of 399 frames, 33,059 checks | 0 | | RTL in Icarus |
| Controller outputs unknown after PD | 0 of 462 checks | 0 | | RTL in Icarus |
| Controller setup slack, slow and fast Liberty, 5 % derate | 1.452 ns | at least 0 | slow | routed, 172 cells |
| Controller hold slack, same | 0.069 ns | at least 0 | fast | routed |
| Controller detailed-route violations | 0 | 0 | | routed |
| Layout of every block | 0 DRC errors and an LVS match in all six cells (section Layout) | | | each block's own configuration, same CI run |
| Comparator noise at the gates (estimate) | 0.14 mV rms (0.13 to 0.30 over ten samples) | | tt_1p20V_27C | model's block simulation |
| Top plates' sampled noise, input-referred (estimate) | 0.30 mV rms | | tt_1p20V_27C | model's block simulation |
| Sampler delay spread Δτ over 0 to 1 V | 0.50 ns nominal, 0.95 ns at ss_1p08V_m40C (schematic 0.33 and 0.66 ns) | at most 1 ns at ss_1p08V_m40C (design) | tt_1p20V_27C | model's block simulation |
| Top plates' reset time constant while tracking, and the share of the last sample left after the four tracking periods | 0.54 ns nominal, 0.89 ns at ss_1p08V_85C; residue below 1e-80 | | tt_1p20V_27C | model's block simulation |
| Largest gate-to-source or gate-to-drain voltage on a boosted node (the project's row) | 1.383 V (schematic 1.387 V) | at most 1.5 V | ff_1p32V_85C | extracted, convert bench |
| Boosted gates down to a tenth of VDDA before the drivers turn on (the project's row) | 0.26 ns least (schematic 0.59 ns) | at least 0 | ss_1p08V_m40C | extracted, convert bench |

The model's SNDR is for a −1 dBFS coherent sine at 999.5 kHz, 4096 samples at 2 MS/s, with the comparator's noise, the top plates' sampled noise, each bottom plate's tracking delay against its input, the top plates' reset residue, the array's measured weights and the comparator's offset all taken from block simulations in the same run.

## Dynamic performance by corner

The convert bench runs the model at every corner with that corner's own block simulations, beside its DC run, and the model bench's nominal run at typical makes the same block simulations, so the model's SNDR is held at 46 dB at every corner (rows model_sndr_typical from the model bench and model_sndr_corners from the convert bench). Δτ is the largest spread of a bottom plate's delay over the input range among the eighteen plates. The sampling delay is the capacitance-weighted mean of the plates' delays behind a 1 kΩ source, so the converter's effective sampling instant lies that long before TOP falls through VDDA/2: 2.16 ns before it at typical, and 1.97 to 2.55 ns over the corners (1.23 to 1.72 ns on the schematic blocks). About 1.5 ns of it is the source's own time constant with the drawn array.

| Corner | SNDR | SFDR | HD3 | Δτ | Sampling delay | Top-plate reset τ | Comparator noise (estimate) | Transistor code error | Model against transistors |
|---|---|---|---|---|---|---|---|---|---|
| tt_1p20V_27C | 48.65 dB | 67.2 dB | −68.4 dBc | 0.50 ns | 2.16 ns | 0.54 ns | 0.14 mV | 0 LSB | 0 LSB |
| ss_1p08V_m40C | 48.43 dB | 60.7 dB | −60.7 dBc | 0.95 ns | 2.52 ns | 0.85 ns | 0.10 mV | 0 LSB | 0 LSB |
| ss_1p08V_85C | 48.48 dB | 62.5 dB | −62.5 dBc | 0.93 ns | 2.55 ns | 0.89 ns | 0.16 mV | 0 LSB | 0 LSB |
| ff_1p32V_85C | 48.68 dB | 68.3 dB | −74.3 dBc | 0.39 ns | 1.97 ns | 0.45 ns | 0.17 mV | 0 LSB | 0 LSB |

These are nominal runs without mismatch, from the convert bench in the same CI run. On the schematic blocks the SNDR was 48.55 to 48.69 dB and Δτ 0.25 to 0.66 ns; the drawn array's bottom plates carry about half their MIM again to VSS, which slows the plates' tracking and raises the third harmonic at the slow corners. Before the bootstraps the model gave 32.7 dB at ss_1p08V_m40C and 45.1 dB at ss_1p08V_85C, with Δτ of 40.3 ns and 3.9 ns, because a transmission gate on VDDA has almost no drive for inputs near mid-range at 1.08 V. The delays are each bottom plate's lag behind its source on a ramp of 5 mV/ns through the input range, about the steepest slope of a full-scale sine at 1 MHz. At the five crossings of the supply and temperature ranges the model gave 46.24 to 48.69 dB with the former top switches, the lowest at ff_1p08V_85C, where they conducted from a plate above VDDA. With the NMOS top switches and the matched drivers the five crossings give 48.56 to 48.71 dB, and every crossing converted the eight codes of its run exactly, with each input step made while the input was held (doc/crossings.md, commit ea3b129).

## Sampler and bootstrap

Each bottom plate tracks its input through a transmission gate. The PMOS halves take TRACKB from the timing block. The NMOS halves of each side share one gate, driven by that side's bootstrap (runsar_bootstrap), which holds a 410 fF cap_cmim between the input and the gate while the converter tracks. Its gate drive is about 0.97 V above the input at ss_1p08V_m40C and 1.07 V at typical, whatever the input, so the gates' on-resistance no longer grows near mid-range at the low supply. The NMOS halves are 1 µm wide for the MSB plate and scale with the bit weight down to the minimum, and the PMOS halves are 6 µm for the MSB.

The boost starts with the PMOS halves, while the bootstrap capacitor's lower plate is still held at VSS, so the gates first rise only to about VDDA. One delay later the lower plate is released onto the input through a long device, and the gates follow the input from then on, no faster than the PMOS halves carry the plates. No device of the sampler or the bootstraps sees more than 1.383 V between its gate and its source or drain at any corner (row boost_stress at 1.5 V), and a 50 Ω source stepping from −FS to +FS at ff_1p32V_85C gives 1.391 V (doc/crossings.md, the runs on the circuits of commit eb4653b). The boosted NMOS (the NMOS halves on GBP and GBN and the bootstrap devices on the boosted gate) keep their bulk at VSS, so their gate-to-bulk voltage is higher than this, most of all while the channel conducts and the gate sits about VDDA above the input. The oxide then sees mainly the gate-to-channel voltage. When tracking ends, the gates fall to a tenth of VDDA at least 0.26 ns before the drivers turn on (row boost_release). In power-down the bootstraps stay charged with their gates at VSS, and the PMOS halves alone track, so the first conversion after release starts with a full boost.

| Figure | Value | Corner | Run |
|---|---|---|---|
| Gate drive while tracking, gate to input | 0.969 V (at least 0.95 V by design) | ss_1p08V_m40C | bootstrap bench, outside CI |
| The same | 1.071 V, 1.167 V | tt_1p20V_27C, ff_1p32V_85C | bootstrap bench |
| Least gate drive of the drawn sampler and bootstraps alone, on the array's plate loads (row bootstrap_gate_drive) | 0.990 V (1.095 V tt, 1.194 V ff) | ss_1p08V_m40C | sampler_tau bench, signoff/sampler.toml, CI |
| VDDA current of both bootstraps while converting | 0.36 µA, 0.44 µA, 0.32 µA | tt, ff_1p32V_85C, ss_1p08V_m40C | bootstrap bench |
| VDDA current of both bootstraps in power-down | 0.008 µA | ff_1p32V_85C | bootstrap bench |
| Largest boosted voltage, 50 Ω source, −FS to +FS | 1.391 V | ff_1p32V_85C | boost_step bench, outside CI |

The bootstrap bench runs the timing block, sampler, array, drivers and both bootstraps, all extracted, with the bootstraps on their own supply (`signoff sim crossings/runsar_crossings.toml bootstrap --corner CORNER --samples 0` in `make crossings` on the circuits of commit eb4653b). C_B was 200 fF until the sampler was judged on the drawn array's plate loads, and the larger C_B doubles the bootstraps' current, which stays under 2 % of the core's.

## Top switches and reference drivers

Each top plate is held at VCM while tracking by one 2 µm NMOS whose gate comes from a third runsar_bootstrap with VCM as its input, so it has about 0.9·VDDA of gate drive and no device that conducts from a plate above VDDA. A CMOS switch with its PMOS gate and well at VDDA did, and drifted 1.24 LSB over a search at the crossing ff_1p08V_85C (doc/failures.md). In power-down that bootstrap rests off and two stacked long NMOS a side hold the plates at VSS, and the first tracking phase after release brings them back to VCM. The top switches' gate falls through VCM at least 1.68 ns before the bottom plates' TRACKB rises (row top_release, hold bench; 1.01 ns on the schematic blocks).

The drivers switch all eighteen plates on one DRIVE edge. Each slice is sized for about 120 ps on its own plate (the MSB about 250 Ω), with its NAND and NOR predriver scaled to it, and both enables are buffered from DRIVE inside the drivers. The NORs pull up from VREF, so the pull-down NMOS have the same 1.0 V of gate drive as the pull-up PMOS at every supply. The code lines are buffered inside the drivers and load the controller with about 3 fF each.

| Figure | Value | Corner | Run |
|---|---|---|---|
| Top plate past VDDA or VSS, eight conversions, both full-scale polarities (row top_excess) | 0.064 V worst (ss_1p08V_m40C; 0.064 V ss hot, −0.060 V tt, −0.178 V ff, negative inside the rails; schematic 0.111 V) | every corner | convert bench, CI |
| Top plates' drift over a search after a full-scale MSB trial (row hold_drift) | 0.016 LSB worst (0.009 to 0.016 LSB; schematic 0.012) | every corner | hold bench, CI |

## Input

The input is sampled on 256 units of about 4.0 fF a side as drawn (1.03 pF at typical, the units' own fringe included), with about 0.5 pF more from the bottom plates to VSS and to each other and the gates' junctions, through the bottom-plate gates (the MSB's is 1 µm NMOS on the boosted gate and 6 µm PMOS). Each side's bootstrap adds its 410 fF capacitor, whose lower plate follows the input while the converter tracks. The source sees this capacitance switched on at the start of each tracking phase, with the charge of the previous conversion's bottom-plate levels on it.

The tracking phase lasts four clock periods less the break-before-make sequence, about 160 ns. To settle a full-scale step (2 V differential) to 0.5 LSB, the time constant must stay under 160 ns / ln(512) = 26 ns. The sampler block simulation gives each plate's lag behind a 1 kΩ source, which is about 1.0 ns of source and 0.4 ns of gate at typical (2.19 ns in all for the MSB plate, 2.54 ns at ss_1p08V_m40C). With about 1.6 pF a side as drawn, a source of up to about 15 kΩ a side settles at every corner. This is a hand calculation from the block figures, not a simulated row.

The delay of each bottom plate behind its input, and its change over the input range, are the sampler's block figures above. Δτ becomes third-order distortion of a sine, which the model includes.

## Noise

ngspice has no periodic noise analysis, and its devices are silent in transient, so both noise figures are estimates from .noise. The comparator's is the input pair's gate-referred noise at its bias at the onset of regeneration (tail and drain voltages from the model's own decision run), integrated from 2 MHz to 1/(2T), where T is the time from LATCH to that onset (0.50 ns at typical). The latch devices' own noise, referred to the gates by G = 0.48, is left out. The top plates' noise is the integrated .noise of the top-plate difference in the tracking state, which the top switches hold when they open. Both are referred to the input by the array's gain.

## Controller supply current

The controller draws 27.3 µA from VDDD while it converts at 2 MS/s, at tt, VDDD 1.15 V, 27 °C. Most of it goes to the clock tree and the flip-flops, which switch at every clock edge whatever the data.

| Cell group | Cells | VDDD current |
|---|---|---|
| Clock tree, with its four delay buffers and the frame clock gate | 16 | 9.65 µA |
| Flip-flops | 26 | 12.20 µA |
| Other logic, with the hold buffers on TC | 125 | 5.02 µA |
| Root gate and PD delay | 5 | 0.44 µA |
| Whole controller | 172 | 27.31 µA |

The flow bench simulates the routed netlist on the kit's cell netlists over the first frame after PD release, with each group on its own VDDD source (`signoff sim signoff/runsar.toml flow` on commit c7a39c5, and the same figures in the CI run). CMP gives the decisions of an input at code 170, 1 ns after each falling CLK edge of the search, so it changes at every trial, and the bench checks that the frame ends with CODE 170 and DONE. Each output that the core takes is loaded by the gate charge that the core's own drivers and timing block draw on a rising edge, found by a short simulation of those two blocks at the same corner: 3.9 fF on each DAC bit, 2.3 fF on SAMPLE and 1.4 fF on FIRE. CODE and DONE carry 10 fF each. The wiring between the controller and the core is not included, because the macro is not assembled yet. The analog core's own current is given in the figures above.

The Walden figure of merit, P / (2^ENOB · fs), with the model's ENOB of 7.79 bits at the nominal sample at typical and 2 MS/s, is 51.0 fJ per conversion step for the analog core alone (VDDA 10.20 µA at 1.20 V and VREF 10.32 µA at 1.0 V, 22.6 µW) and 122.1 fJ per step with the controller's 27.3 µA at 1.15 V (31.4 µW) added. On the schematic blocks the core drew 12.9 µW (29.0 fJ per step); the drawn array's bottom plates take about three times the charge from VREF. The controller takes nearly three fifths of the macro's power while converting, and most of that is its clock tree and flip-flops.

## Wake-up and power-down

The first conversion after PD release is valid. The release is synchronised on two clock edges, the input is held at the seventh rising edge after release, and the first code and DONE come at the fifteenth. In the convert bench at tt_1p20V_27C, PD falls 17 ns after a rising edge and DONE rises 609 ns later. The bench checks all eight conversions from the first.

In power-down no analog node toggles, and PD holds the controller's root clock (CLK AND NOT PD, an AND gate whose other input is PD through its own inverter) low, so no clocked cell sees the free-running clock. The analog core draws 0.278 µA from VDDA and VREF at ff_1p32V_85C, 0.008 µA of it in the bottom-plate bootstraps, and the bench's VDDD interface buffers 0.161 µA (convert bench). The routed controller draws 1.29 µA on VDDD, all of it leakage of its 172 cells (flow bench). The macro therefore draws 1.57 µA, or 1.73 µA with the bench's buffers, against the 2 µA of the specification. In power-down the bottom-plate bootstraps hold their gates at VSS, so only the PMOS halves of the bottom-plate gates follow the input, and the top plates are clamped to VSS. The synchroniser's first flip-flop samples PD through three delay cells, so the AND gate's extra rising edge when PD falls while CLK is high does not count as a clock edge. A gate-level run of the routed netlist with its slow and fast delays releases PD from 0 to 0.5 ns before a rising CLK edge in 50 ps steps and at four clear phases, and every first frame converts. A release within the delay before an edge starts the first frame one clock later.

## Test mode

With TM high at the end of a frame, the next frame is a test frame. The DAC takes TC at the sampling edge, the comparator fires once, and CMP holds that decision until the next firing. DONE stays low and CODE keeps its value. The test-mode trip point at code 128 equals the normal 127/128 transition within the testmode_trip row above. The input must stay within 1.0 V of the trip point of the code under test (design review R5). At the window edges, TC = 0 and 255 at ss_1p08V_m40C and ff_1p32V_85C, the top plates stayed within 0.097 V of the rails on the drawn core, within the 0.15 V of design review R5, and the normal frame after each test frame converted within 1 LSB (doc/crossings.md). On the schematic blocks the high plate went 0.197 V past VDDA there.

## Layout

Every analog block is drawn by a short KLayout script of its own under layout/, and signed off alone in a configuration of its own: no error in the kit's DRC deck, an LVS match, and one row on the block's extracted netlist (capacitance only) at the four corners. Every whole-core figure above is simulated on the same extracted netlists. The core is placed by layout/runsar_core.py, which draws no wires. The array, sampler and drivers share the bottom plates' 8 µm pitch and the comparator's axis, so their bottom-plate straps meet edge to edge. The comparator sits above the array, the bottom plates' bootstraps at the ends of the sampler row, and the timing block with the top switches' bootstrap below the drivers. The core as placed spans 186.9 µm × 208.5 µm. The sixteen wires between blocks are not drawn yet, and circuits/runsar_core.sp carries each as the kit's wire load at 0.1 fF per µm of its Manhattan length in that placement, from 1 fF (GBP, GBN) to 21 fF (BOOST, BOOSTB, LIFTB).

| Block | Size | Own row, worst of the four corners | Configuration |
|---|---|---|---|
| runsar_cdac, both arrays | 142.7 µm × 80.5 µm | largest bit-weight error against 2^k, 0.023 LSB (at most 0.1) | signoff/cdac.toml |
| runsar_comparator | 24.5 µm × 35.2 µm | decision time at 1 mV, 1.79 ns (at most 3) | signoff/comparator.toml |
| runsar_driver | 155.9 µm × 53.0 µm | worst plate settling to 1 mV, 2.68 ns (at most 10), and every plate within 43 µV of its rail (at most 10 mV) | signoff/driver.toml |
| runsar_sampler | 143.3 µm × 12.6 µm | Δτ on the drawn array's plate loads, 0.81 ns (at most 1.0) | signoff/sampler.toml |
| runsar_bootstrap | 17.8 µm × 19.3 µm | least boosted gate drive, 0.990 V (at least 0.85) | signoff/sampler.toml |
| runsar_timing | 64.1 µm × 12.5 µm | least break-before-make gap, 1.58 ns (at least 0.3) | signoff/timing.toml |

Each block's own page gives its arrangement and figures: doc/comparator.md, doc/runsar_cdac.md, doc/runsar_driver.md, doc/runsar_sampler.md, doc/runsar_bootstrap.md and doc/runsar_timing.md.

![The core as placed](runsar_core_layout.png)

## Plots

The plots are made by `make datasheet-plots`, which runs the benches named in each caption into build/datasheet/ and draws them with scripts/plot_datasheet.py.

| Plot | Run | Source |
|---|---|---|
| ![Model spectrum](model_spectrum.png) | `signoff sim signoff/runsar.toml model --corner tt_1p20V_27C --samples 0`, SNDR 48.61 dB, SFDR 67.0 dB | model |
| ![INL and DNL](model_linearity.png) | the same run, nominal array, INL and DNL within 0.008 LSB | model |
| ![Decision time against input](decision_time.png) | `signoff sim signoff/runsar.toml decision --at small=0.5m,...,100m` at tt_1p20V_27C and ss_1p08V_m40C, 1.15 to 0.91 ns and 1.89 to 1.38 ns from 0.5 mV to 100 mV | extracted |
| ![Offset histogram](offset_histogram.png) | `signoff sim signoff/runsar.toml offset --corner tt_1p20V_27C --samples 30`, mean +0.32 mV, sigma 2.30 mV | extracted |
| ![Comparator layout](runsar_comparator_layout.png) | `make layout-plot`, and the same for every block on its page | layout |

The first four were drawn by `make datasheet-plots` on the tree of commit 127f273, with the bootstraps in the model's sampler block simulation and the offset bench's trip search.

## Known limits

- The decision time at the slow corners (1.79 ns) misses the 1.5 ns stretch row. Wiring of the drawn cell adds 0.22 ns to the schematic's 1.57 ns.
- The comparator's kick, returned through pull-ups on one side and pull-downs on the other, shifts the transitions near both ends of the range by about 0.2 LSB in a scratch trip bench at every corner (doc/failures.md). The transitions bench measured 0.21 LSB at typical and 0.23 LSB at ss_1p08V_m40C at the 1/2 transition, the worst of ten (doc/crossings.md).
- The comparator's noise figure leaves out the latch devices and is an estimate, and the model has no DAC settling error or supply noise (doc/model.md).
- The wires between the drawn blocks are estimates from the core as placed, at 0.1 fF per µm, until the macro is assembled and routed.
- The drawn array's bottom plates carry about half their MIM again to VSS and to each other, mostly through the shield grid that keeps the column tracks off the top plate, so the core draws about twice the schematic's current while converting (20.5 µA at typical, within the 30 µA row).
- The converter's transitions on transistors (0.21 and 0.23 LSB) were measured on the schematic blocks and are not yet rerun on the drawn core.
