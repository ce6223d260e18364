# Timing block

runsar_timing (circuits/runsar_timing.sp) makes the core's phases from CLK, PD, SAMPLE and FIRE: the comparator's LATCH, the top switches' TOP and TOPB, the bottom-plate TGs' TRACKB, the bootstraps' BOOST, BOOSTB, LIFTB and TOPLIFTB, the drivers' DRIVE, and the power-down levels PDB and PDA. Three delays of two starved inverters each (1 µm gates) space the phases, so that at the sampling instant the top switches open first, the bottom plates one delay later and the drivers one delay after that, and at the restart of tracking the drivers let go before anything closes.

## Layout

layout/runsar_timing.py places the kit's nmos and pmos PCells, one column for each gate input, with its NMOS below and its PMOS above, and both gates joined by one Metal1 bar between the rows. The gates follow the signal from left to right. `make layout` writes build/layout/runsar_timing.gds, 64.1 µm × 12.5 µm (798 µm²).

![runsar_timing](runsar_timing_layout.png)

Every net runs on Metal2 in up to three channels: below the NMOS row for NMOS drains and stack nodes, between the rows for gate inputs, and above the PMOS row for PMOS drains. A gate's output rises on Metal3 at its first drain and takes a via to its track in each channel that holds it. A net takes the lowest free track of a channel over its span, and the script says so in one rule. A ptap band along the bottom carries VSS and an ntap band along the top carries VDDA over the PMOS row's n-well. The inputs are labelled on their Metal2 gate tracks, the outputs on their Metal3 risers, and the supplies on their Metal1 bands. The layout adds no device, and LVS matches the schematic as it is.

The two starved stages of a delay drive their own wire as well as the next gate, so wiring slows them more than anything else in the cell. With the gates in the schematic's order the sampling sequence's shortest gap was 1.98 ns at typical. The three delays and the five gates that take their outputs now sit together, which brings it to 1.67 ns. The wiring adds 127 fF in all, 11.7 fF of it on sd, which four gates take.

## Sign-off

signoff/timing.toml signs the cell off alone: the kit's DRC deck, LVS against circuits/runsar_timing.sp, and benches/timing_phases.sp on the extracted netlist (capacitance only) at the four corners, with its limit in the project's own signoff/timing.limits.toml. The bench drives the inputs through 1 kΩ with 50 ps edges, loads each output with the kit's wire load for the gates and wire that it drives in the core, and releases PD, then takes SAMPLE low for one sampling instant and high again. The row holds the least of six gaps between 50 % crossings: TOP falling to TRACKB rising and TRACKB rising or BOOST falling to DRIVE rising at the sampling instant, and DRIVE falling to TRACKB falling, BOOST rising or TOP rising at the restart. It must be at least 0.3 ns, which leaves room for the next stages' own turn-off behind their phases.

## Results

From `signoff run signoff/timing.toml` in the CI run pinned to two cores on a fresh clone of commit eb4653b.

| Gap (ns) | tt, 1.20 V, 27 °C | ss, 1.08 V, −40 °C | ss, 1.08 V, 85 °C | ff, 1.32 V, 85 °C |
|---|---|---|---|---|
| TOP falling to TRACKB rising | 2.09 | 2.62 | 3.39 | 1.85 |
| TRACKB rising to DRIVE rising | 1.67 | 1.87 | 2.61 | 1.58 |
| BOOST falling to DRIVE rising | 1.74 | 1.98 | 2.71 | 1.60 |
| DRIVE falling to TRACKB falling | 5.49 | 6.49 | 8.69 | 4.96 |
| DRIVE falling to BOOST rising | 5.44 | 6.39 | 8.60 | 4.94 |
| DRIVE falling to TOP rising | 2.52 | 3.20 | 4.02 | 2.19 |
| least, the row timing_gap | 1.67 | 1.87 | 2.61 | 1.58 |

The same bench on the schematic at typical gives 1.01 ns (TRACKB rising to DRIVE rising), so a drawn delay is about 1.65 times the schematic's. The check took 47 s of CPU in all, with DRC 9 s and each corner's run about 2 s.
