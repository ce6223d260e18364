# Sampler

runsar_sampler (circuits/runsar_sampler.sp) connects each bottom plate of the array to its side's input through a CMOS transmission gate while the converter tracks, and holds both top plates at VCM through one NMOS each. The PMOS halves of the bottom-plate gates take TRACKB from the timing block. The NMOS halves of each side share one gate, GBP or GBN, driven by that side's bootstrap (doc/runsar_bootstrap.md), and the top switches share GT from a third bootstrap on VCM. Two stacked long NMOS a side clamp the top plates to VSS in power-down.

## Layout

The row is drawn by layout/runsar_sampler.py, which places the kit's sg13_lv_nmos, sg13_lv_pmos, ptap1 and ntap1 PCells one at a time and draws its own wires on Metal1 to Metal3. `make layout` writes build/layout/runsar_sampler.gds, 143.29 µm × 12.60 µm (1805 µm²). The origin is the middle of the top edge, which faces the array.

![runsar_sampler](runsar_sampler_layout.png)

Every bottom plate crosses the cell on a vertical Metal3 strap, 0.3 µm wide, from the top edge to the bottom edge at the interface's x: plate k (k = 0 for the dummy, 1 for bit 0, up to 8 for bit 7) at x = −(4 + 8k) µm on the P side and +(4 + 8k) µm on the N side. Each plate's gate is placed in the column of its strap. Its NMOS hangs from the upper row and its PMOS stands in the lower row, and both have their plate-side strip right under the strap, so one Via1 and Via2 stack per device joins them to it. The input-side strips of both devices meet on the input track between the rows.

From the top down the row holds a ptap band (VSS), the boosted-gate track (GBP on the P half, GBN on the N half, GT between the top switches), the NMOS row, the input track (VINP on the P half, VINN on the N half), the PMOS row in an n-well, the TRACKB track along the whole row, and an ntap band (VDDA) that ties the wells. Every track is Metal2, so it passes under the straps. The top switches sit at the axis with their plate strips under the TOPP and TOPN risers at x = ∓1.5 µm, and the two clamps of each side are stacked below its switch. VCM and PDA cross the axis between them, and a Metal1 spine at x = 0 takes the lower clamps to the ptap band. The well stops 3.5 µm from the axis, so these NMOS stay outside it.

The N half is the P half mirrored about x = 0, devices included (the P-side PCells are placed with a mirror), so each bit's two gates and the two top switches see the same wiring. After extraction each pair of plates carries the same capacitance to four digits (BOTP7 and BOTN7 2.181 fF, GBP and GBN 8.374 fF, TOPP and TOPN 0.825 fF). Every port is labelled in the top cell, the straps and TOPP/TOPN on Metal3 at the top edge. The netlist needs no dummy, and LVS matches the 42 devices.

| Port | Layer | Where |
|---|---|---|
| BOTP7 to BOTP0, BOTPD | Metal3 | straps at x = −68 to −4 µm, from y = 0 to −12.6 µm |
| BOTN7 to BOTN0, BOTND | Metal3 | straps at x = +68 to +4 µm, from y = 0 to −12.6 µm |
| TOPP, TOPN | Metal3 | risers at x = −1.5 and +1.5 µm from the top edge |
| VINP, VINN | Metal2 | input track at y = −3.75 µm, to the row's left and right ends |
| GBP, GBN | Metal2 | gate track at y = −1.85 µm, to the row's left and right ends |
| GT | Metal2 | gate track at y = −1.85 µm, between the top switches |
| VCM | Metal2 | y = −4.75 µm, between the top switches |
| PDA | Metal1 | y = −7.25 µm, between the clamps |
| TRACKB | Metal2 | y = −10.65 µm, the whole row |
| VSS | Metal1 | ptap band, y = −1.3 to −0.3 µm |
| VDDA | Metal1 | ntap band, y = −12.1 to −11.1 µm |

The bootstraps are separate cells (runsar_bootstrap), placed in the row by the core. GBP and GBN end at the row's outer ends, where XBSP and XBSN can meet them. Every femtofarad of wire between a bootstrap and its track costs gate drive (see Results), so they should sit as close as the placement allows.

signoff/sampler.toml signs off this cell and runsar_bootstrap together: the kit's DRC deck, LVS against both netlists, and the sampler_tau bench on the extracted netlists at the four sign-off corners. layout/kit_rules.py finds no LU.b or wide-metal spacing violation in either GDS (`make kit-rules`).

## Bench

benches/sampler_tau.sp drives the extracted sampler and all three bootstraps from 1 kΩ input sources, with VDDA and VCM through 1 Ω. Each bottom plate is loaded as the drawn array loads it: one cap_cmim of its bit's whole area (128 units of 1.5 µm × 1.5 µm for bit 7) to its top plate, and the kit's wire load to VSS that the array's extraction gives that plate at typical (224 fF for bit 7, doc/runsar_cdac.md). A plate's coupling to the other plates of its side needs no load, since they all track the same input. The phases come from 50 Ω sources with 1 ns edges, one nanosecond apart, in the order that the timing block gives them: TOP and TOPB, then TOPLIFTB, then TRACKB with BOOST and BOOSTB, then LIFTB. Once the boost has settled, VINP ramps from 0 to 1 V at 5 mV/ns while VINN falls from 1 V to 0. Each plate's delay is the time by which it crosses 0.05, 0.25, 0.5, 0.75 and 0.95 V after its source, and delta_tau_ns is the largest spread of one plate's delay over those five levels. gate_drive_v is the least GATE − VIN of XBSP and XBSN over the ramp. The drivers' drains are not in the bench, and nor is any wire between the bootstraps and the row.

## Results

The figures are from `signoff run signoff/sampler.toml` in the CI run pinned to two cores on a fresh clone of commit eb4653b, on the extracted netlists (SIGNOFF PASS). The schematic rows are from `signoff sim signoff/sampler.toml sampler_tau --schematic` at ss_1p08V_m40C on the same loads.

| Figure | tt, 1.20 V, 27 °C | ss, 1.08 V, −40 °C | ss, 1.08 V, 85 °C | ff, 1.32 V, 85 °C | Limit |
|---|---|---|---|---|---|
| Δτ, extracted (ns) | 0.394 | 0.811 | 0.758 | 0.317 | at most 1.0 |
| least gate drive, extracted (V) | 1.095 | 0.990 | 0.991 | 1.194 | at least 0.85 |

The spread is set by the plates' load and by the gate drive. The first drawing was judged with plates of MIM alone and C_B of 200 fF, and gave 0.695 ns at ss_1p08V_m40C (commit b49a3eb). With the drawn array's loads to VSS the same cells gave 1.143 ns there, over the bound, and the whole core's sampler block simulation gave 1.381 ns (doc/failures.md, "Sampler spread over its bound on the drawn array"). Three changes were tried at ss_1p08V_m40C with these loads:

| Change | Δτ (ns) | least gate drive (V) | Netlist |
|---|---|---|---|
| none, C_B 200 fF | 0.784 | 1.008 | schematic |
| NMOS halves of bits 7 and 6 1.5 times wider | 0.814 | 0.999 | schematic |
| C_B 290 fF (14 µm square) | 0.711 | 1.030 | schematic |
| C_B 410 fF (16.5 µm square) | 0.672 | 1.043 | schematic |
| none, C_B 200 fF | 1.143 | 0.913 | extracted |
| C_B 410 fF (16.5 µm square) | 0.811 | 0.990 | extracted |

The wider NMOS halves load the gate by more than they gain, while a larger C_B raises the drive of every half, so C_B is now 410 fF. The drawing's own wiring on GBP and GBN (8.4 fF each, 5.7 fF of it to VSS along the 68 µm track) and the bootstrap's take a share of the boost. Direct ngspice runs of the generated ss_1p08V_m40C deck on commit b49a3eb (C_B 200 fF, plates of MIM alone) with capacitance added on GBP and GBN showed how quickly the spread grows:

| Added on GBP and GBN | 0 | 5 fF | 10 fF | 15 fF | 20 fF |
|---|---|---|---|---|---|
| least gate drive (V) | 0.914 | 0.877 | 0.842 | 0.808 | 0.776 |
| Δτ (ns) | 0.695 | 0.808 | 0.943 | 1.108 | 1.302 |

The largest spreads are on bits 5 and 6 of the N side, whose input falls through the ramp. The gate tracks were also tried on Metal4, with each gate contact moved out past its strap. That gave 7.8 fF in place of 8.4 fF and Δτ 0.671 ns against 0.685 ns at ss_1p08V_m40C (on the bench before its plates had initial conditions), so the simpler Metal2 track was kept.

Each sign-off run of the bench takes 1.3 to 2.2 s of analysis in ngspice. report.json gives drc 10 to 11 s, lvs and pex about 1 s each, spec 3 to 5 s for the four corners, and faults 8 to 10 s.
