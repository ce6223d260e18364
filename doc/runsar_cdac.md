# Capacitor array

runsar_cdac holds both halves of the binary-weighted DAC. Each side has 256 units of cap_cmim, 1.5 µm × 1.5 µm: 128, 64, 32, 16, 8, 4, 2 and 1 for bits 7 to 0 and one dummy unit (BOTxD), every unit its own instance so that each draws its own mismatch. The top plates are TOPP and TOPN, and each bottom-plate group has its own net. The netlist circuits/runsar_cdac.sp is typed out by scripts/gen_cdac.py (`make cdac`). It also lists the 68 ring dummies of each side, both plates on VSS, so that LVS matches the layout unit for unit, and that is the only reason the cell has a VSS port.

## Ports

| Port | Layer | Place | Function |
|---|---|---|---|
| TOPP, TOPN | TopMetal1 | 2 µm pad at x = ∓6 µm on the top edge | top plates, taken by the comparator |
| BOTP7 … BOTP0, BOTPD | Metal3 | 0.3 µm strap ending on the bottom edge (y = 0) at x = −(4 + 8k) µm | bottom plates, net k = 0 for the dummy, k = 1 to 8 for bits 0 to 7 |
| BOTN7 … BOTN0, BOTND | Metal3 | as the P side, at x = +(4 + 8k) µm | bottom plates of the N side |
| VSS | Metal5 | the dummy ring, labelled at its bottom outer corner | ring dummies and substrate |

The origin is the middle of the bottom edge, and the comparator's axis is x = 0.

## Layout

The cell is drawn by layout/runsar_cdac.py, which places the kit's cmim and ptap1 PCells one at a time and draws its own wires. `make layout` writes build/layout/runsar_cdac.gds, 142.7 µm × 80.45 µm (11480 µm²).

![runsar_cdac](runsar_cdac_layout.png)

### Arrangement

Each side is a 16 × 16 grid of units at a 4 µm pitch. We pair every grid cell with its point image about the side's centre and hand the pairs out in the order of a 16 × 16 Bayer dither matrix, MSB first. Bit 7 therefore takes one colour of a checkerboard, bit 6 half of the rest, spread just as evenly, and so on, and every bit from 7 down to 1 has its centroid exactly on the centre. The last pair goes to bit 0 and the dummy, 1.6 pitches (6.3 µm) either side of the centre. A linear gradient of the unit capacitance thus cancels in bits 7 to 1, and only bit 0 and the dummy sit off the centre.

The dither matrix is offset by (8, 7) cells. An outer unit sees less of the top plate's sheet beside it than an inner one (about 0.03 fF less for each side that faces the ring), so the outer units have to fall to the bits in proportion to their size. With this offset the 64 outer unit sides go 32, 16, 8 and 4 to bits 7 to 4, and 0, 2 and 2 to bits 3 to 1.

The P side is drawn in P coordinates and the N side is its mirror image about x = 0, so a bit's units sit at mirrored places on the two sides.

### Dummy ring and substrate

One ring of 68 dummy units surrounds each grid at the same 4 µm pitch, so every unit sees the same Metal5 and MIM neighbours. Their Metal5 plates are joined into one band, and their top plates into a TopMetal1 band that leans outward (0.63 µm in, 1.01 µm out of the ring's centre line) to give the sheet more room. A TopVia1 in every gap of the ring ties the two bands together, so both plates of every dummy are on VSS. A ptap1 under each bottom corner of the ring, stacked up to the Metal5 band, ties the substrate to VSS, so the extracted substrate capacitance lands on VSS rather than on a floating node.

### Bottom plates

Every unit has the same connection: a Via4 in the Metal5 border below its MIM, a 1.97 µm Metal4 stub under its own plate, and a Via3 onto its bit's Metal3 track. Each column carries one track for each bit that has units in it. No column holds more than five bits, so the tracks (0.42 µm pitch) stay under the plates. The tracks run down under the bottom row of the ring into a channel, where nine Metal4 buses at a 0.6 µm pitch join them to the interface straps.

A Metal4 grid on VSS covers every gap between the plates, with a hole around each unit's stub, and is tied to the ring's Metal5 at both ends of each row gap. Without it the tracks saw the top plate through the gaps, and a bit's weight depended on the length of its tracks (see "Bit weights pulled by the column tracks" in Design failures). With it, a bottom-plate net sees the top plate only through its own plates.

### Top plate

The top plate of each side is one TopMetal1 sheet over its 256 units, reaching 1.72 µm past the centres of the outer units (TM1.b to the ring's band). The ring's band encloses the sheet, so the top plate leaves on TopMetal2: a TopVia2 on the sheet over the innermost column, a 2 µm TopMetal2 strap over the top of the ring, and a TopVia2 down to the TOPx pad on the top edge. Note that the core must keep TopMetal2 clear of that strap.

## Results

signoff/cdac.toml signs the cell off alone: the kit's DRC deck, LVS against circuits/runsar_cdac.sp (648 devices), and the bench benches/cdac_weights.sp on the extracted netlist (capacitance only) at the four sign-off corners. The bench holds both top plates at 0 V and every bottom plate at AC ground through 10 Ω. By reciprocity the current that bottom plate k's source takes while only the top plate is driven at 1 MHz is jωC_k, so one AC run a side gives all nine capacitances. A direct run of the same deck at typical with BOTP7 driven and TOPP held gave 516.5 fF, the same as the reciprocal figure. C_u is the sum of a side's nine C_k over 256, the row's figure is the largest |C_k/C_u − 2^k| over bits 0 to 7 and both sides, and the row allows 0.1 LSB.

The figures below are from `signoff run signoff/cdac.toml` on commit a7cd222. The two sides gave the same figures to six digits.

| Figure | tt, 1.20 V, 27 °C | ss, 1.08 V, −40 °C | ss, 1.08 V, 85 °C | ff, 1.32 V, 85 °C |
|---|---|---|---|---|
| weight_error_lsb (at most 0.1) | 0.0208 | 0.0192 | 0.0192 | 0.0227 |
| C_u, extracted (fF) | 4.036 | 4.372 | 4.374 | 3.699 |
| top plate to all but its bottom plates (fF) | 71.6 | 71.6 | 71.6 | 71.6 |
| α = C_tot/(C_tot + C_top,par) | 0.935 | 0.940 | 0.940 | 0.930 |

| Bit | D | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|---|
| C_k/C_u at typical | 1.0027 | 1.0032 | 1.9900 | 3.9947 | 8.0208 | 16.0028 | 32.0057 | 63.9857 | 127.994 |

The schematic's unit is 3.615 fF at typical (`signoff sim signoff/cdac.toml cdac_weights --corner tt_1p20V_27C --schematic` on commit a7cd222). The extracted unit is 0.42 fF larger, mostly the fringe of its Metal5 border to the sheet, which every unit has alike, so it raises C_tot by about 12 % and leaves the ratios. The wiring parasitics are fixed while the MIM capacitance follows its corner, which is why the error moves a little between corners.

Each bottom plate also sees other bottom plates and VSS, mostly through its neighbours' plates and the tracks under them. These loads do not change the weights, but the drivers see them, and they are not in proportion to the bits. The table gives them at typical for the P side (the N side is its mirror image), from the extracted netlist of the same run.

| Net | to its top plate (fF) | to VSS (fF) | to other bottom plates (fF) | total (fF) |
|---|---|---|---|---|
| BOTxD | 4.0 | 4.6 | 13.5 | 22.1 |
| BOTx0 | 4.0 | 3.7 | 12.0 | 19.8 |
| BOTx1 | 8.0 | 8.0 | 26.6 | 42.6 |
| BOTx2 | 16.1 | 10.8 | 68.3 | 95.3 |
| BOTx3 | 32.4 | 21.2 | 64.8 | 118.4 |
| BOTx4 | 64.6 | 32.1 | 182.8 | 279.5 |
| BOTx5 | 129.2 | 67.1 | 141.4 | 337.7 |
| BOTx6 | 258.2 | 106.2 | 436.5 | 800.9 |
| BOTx7 | 516.5 | 224.1 | 292.6 | 1033.2 |

In that run DRC took 9.9 s, LVS 1.1 s, extraction 1.1 s and the four bench runs 1.6 s together (report.json). The whole configuration, with its planted fault, took 16.9 s, or 30.6 s of CPU (user plus system time from bash's `time`). The fault gives bit 6 one pair of units fewer and bit 5 one more, and LVS catches it.
