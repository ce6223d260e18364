# Bootstrap

runsar_bootstrap (circuits/runsar_bootstrap.sp) drives one boosted gate. While BOOST is low, its 410 fF capacitor C_B charges to VDDA between top and bot and GATE is held at VSS. BOOST connects top to GATE, and LIFTB then lets bot follow VIN, so GATE sits about VDDA above the input whatever the input. The core uses it three times: XBSP on VINP for GBP, XBSN on VINN for GBN, and XBST on VCM for the top switches' GT (doc/runsar_sampler.md).

## Layout

The cell is drawn by layout/runsar_bootstrap.py, which places the kit's cap_cmim, sg13_lv_nmos, sg13_lv_pmos, ptap1 and ntap1 PCells one at a time and draws its own wires on Metal1 to TopMetal1. `make layout` writes build/layout/runsar_bootstrap.gds, 17.79 µm × 19.29 µm (343.2 µm²), with its origin at the lower-left corner of C_B's MIM.

![runsar_bootstrap](runsar_bootstrap_layout.png)

C_B is one 16.5 µm × 16.5 µm cap_cmim, and the nine transistors sit under it in two rows. It was 11.5 µm (200 fF) until the sampler's spread was judged on the drawn array's loads, which needed more drive (doc/runsar_sampler.md). The six NMOS hang from the upper row with their gates on five Metal2 tracks above them, under a ptap band. The three PMOS stand in the lower row with their gates on two tracks below them, in an n-well that an ntap band ties to top, so no junction is forward-biased once top rises above VDDA. Between the rows runs a channel of eight Metal2 tracks, and every source and drain strip goes straight to the track of its net. The PMOS are placed between the NMOS strips that reach into the channel, so no strip of one row meets a strip of the other. GATE, pg and VDDA appear on two or three rows of tracks and are joined by Metal3 risers.

The lower plate (Metal5) comes down through Via4, Via3 and Via2 in its own margin onto the bot track. The upper plate (TopMetal1) runs past the lower plate's bottom edge to a Metal5 island, because the plate itself is the other terminal, and comes up to the top track through a TopVia1, Via4 and Via3 onto a Metal3 riser, which also picks up the ntap band on the way.

The boost that reaches the gate is C_B's charge shared with everything else on top and GATE, so the drawing keeps those two nets short and apart from the others. Each track is only as long as its connections. The top and GATE tracks are neighbours in the channel, where their coupling costs nothing because they are joined while boosting. pg sits at the far end of the channel, next to VSS only, because it swings from VDDA to bot at the start of the boost and would pull GATE down with it. The release device's pg strip goes down to the pg gate track instead of up through the channel. After extraction GATE carries 4.7 fF of wiring and top 7.5 fF, of which 1.6 fF lies between them. The first drawing, with every track across the full width, had 15.0 fF and 11.0 fF and gave 0.82 V of gate drive at ss_1p08V_m40C (doc/failures.md).

Every port and the inner nets top, bot, pg and off are labelled in the top cell, so the whole-core benches can probe v(xcore.xbsp.top) and the others on the extracted netlist. The netlist needs no dummy, and LVS matches the ten devices.

| Port | Layer | Where |
|---|---|---|
| VIN | Metal2 | left edge, y = 5.09 µm |
| GATE | Metal2 | right edge, y = 8.25 µm |
| BOOST, BOOSTB, LIFTB | Metal2 | left edge, y = 9.93, 9.09 and 8.67 µm |
| VDDA | Metal2 | left edge, y = 3.41 µm |
| VSS | Metal1 | ptap band, y = 10.4 to 11.4 µm |

The cell is 6.7 µm taller than the sampler row, because C_B is and the top plate's island lies below it. Where the core places it is not part of this cell.

## Row and planted fault

The bootstrap's row, bootstrap_gate_drive, is the least GATE − VIN of XBSP and XBSN over the input ramp of the sampler_tau bench (doc/runsar_sampler.md), at least 0.85 V at every corner. At ss, 1.08 V, −40 °C the sampler's spread reached its 1 ns bound at about 0.83 V on the first drawing. From `signoff run signoff/sampler.toml` in the CI run on commit eb4653b, with C_B at 410 fF and the array's loads, the row gives 1.095 V at tt_1p20V_27C, 0.990 V at ss_1p08V_m40C, 0.991 V at ss_1p08V_85C and 1.194 V at ff_1p32V_85C. The gate drive is lowest at the top of the input range, because every parasitic capacitance from GATE or top to a fixed node takes a share of the lift as well as of the charge.

The planted fault tests/faults/bootstrap_capacitor_on_vss.patch puts C_B's lower plate on VSS in the netlist and lands the Metal5 plate's via stack on the VSS track in the layout, so the two views still match. On a copy of commit b49a3eb (C_B 200 fF, plates of MIM alone) with the patch applied, `make layout` built, `signoff run signoff/sampler.toml --only drc,lvs` passed, and `signoff sim signoff/sampler.toml sampler_tau -j 2` gave:

| Figure | tt, 1.20 V, 27 °C | ss, 1.08 V, −40 °C | ss, 1.08 V, 85 °C | ff, 1.32 V, 85 °C |
|---|---|---|---|---|
| least gate drive, with the fault (V) | 0.096 | −0.004 | −0.006 | 0.195 |
| Δτ, with the fault (ns) | 3.95 | 30.67 | 9.51 | 0.64 |

The row failed at every corner, while Δτ stayed within its bound at ff_1p32V_85C, so signoff/sampler.toml holds the patch as its [[fault]] on bootstrap_gate_drive. The whole-core configuration aims the same patch at the model's SNDR.
