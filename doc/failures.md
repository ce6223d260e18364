# Design failures

Each entry is a failure met in simulation, with its cause and the fix that went in.

## Previous decision leaking into the next through the reference drivers

Seen in `signoff sim signoff/runsar.toml convert --corner tt_1p20V_27C` on the first whole core: five of the eight codes were off by 1 to 3 LSB, with a gain error of about 3.5 %. The top plates carried exactly α(V_DAC − Vin) before every comparison (α = 0.94), yet the comparator repeated its previous decision against inputs of up to 11 mV of the other sign. The comparator alone, fed through 1 kΩ, had no such memory.

Cause: when LATCH rises, the comparator's tail falls from about 0.6 V to ground within 0.2 ns and the input pair pulls both top plates down by some 90 mV. That charge returns through the array and the reference drivers. The pull-up (PMOS from VREF) had about twice the resistance of the pull-down, and the two sides hold complementary codes, so the two top plates answered the kick differently. The difference depended on the code, which depends on the earlier decisions, and reached 10 to 15 mV.

Fix: each driver stage has matched pull-up and pull-down resistance (MSB 4 µm PMOS against 1.1 µm NMOS, about 630 Ω each at typical), at twice the former strength. The same run then gave every code within 1 LSB.

Note that the effect only showed with the tolerances that sign-off uses (method=gear, reltol=1e-4). A direct ngspice run at the default reltol of 1e-3 decided every trial correctly and hid it.

## Missing controller image is not an ngspice error

A direct ngspice run of the co-simulation printed "Unable to open input file" for the .vvp and "mismatched XSPICE/co-simulator input counts", left every controller output low, and still ended without an error. The cause was ngspice lowering the case of d_cosim's path. Under signoff the image is linked into each run folder. The convert post fails when it finds fewer than eight DONE pulses, and the testmode command checks that the image exists before it starts, so a missing image fails the bench instead of passing silently.

## Decision memory from the SR latch's load

Seen in the offset bench at typical: with each comparator output wired straight to its NAND, 10 of the first 16 mismatch samples had no single trip point, and a fine ramp alternated decisions over a band of about 0.5 mV. Cause: the NAND PMOS that shares each output with the bottom NMOS has its drain on q or qb, so its gate load follows the state that the latch holds. Fix: a matched inverter pair between each comparator output and its NAND input. Every sample then has one transition at 0.04 mV resolution, for about 0.09 ns more decision time at ss, −40 °C.

## Latch-pair referral read at the wrong instant

Sizing the cross-coupled NMOS pair from g_ds/g_m of the input devices read with the outputs 50 mV apart gave G of 20 to 80 and an absurd latch pair. Cause: the decision is made much earlier, at the onset of regeneration, where V_DS/V_ov of the input devices is about 0.6 at typical. Fix: G was measured on the cell with a 10 mV source in series with one latch half's gates (trip moved 4.8 mV, G = 0.48), the pair was sized from that, and the decision bench prints the operating point at both instants.

## Converter offset from the comparator's kick on unequal bottom plates

Seen in the convert and testmode benches at typical: the 127/128 transition sat at +4.03 mV in both modes, an input of +0.5 LSB read 127, and an input 0.2 LSB above the transition read 127 at tt_1p20V_27C and ss_1p08V_m40C. The comparator alone, fed through 1 kΩ in the decision bench, had no such offset. Direct ngspice runs of the testmode deck in normal mode, with the top and bottom plates saved, showed the cause. Before the MSB decision the top plates carried −3.7 mV with the sign that keeps the MSB. When LATCH rose, the tail fell from 0.64 V to 0.08 V in about 0.2 ns, the input pair's channel charge pulled both top plates down by some 75 mV, and the charge returned through the array to the bottom plates. At the MSB trial the P side holds the MSB at VREF and bits 6 to 0 at ground, and the N side the opposite. The small bits' minimum-width pull-ups from VREF gave way more than their pull-downs (bit 4 bounced 47 mV on its pull-up against 38 mV on its pull-down), so the N top plate fell further than the P one. For the 0.2 ns in which the input pair integrates, the comparator saw +0.25 mV in place of the −3.7 mV on the plates, and it resolved the wrong way.

Fix: the drivers of bits 4 to 0 and of both dummies are 0.3 µm NMOS and 0.9 µm PMOS. A first try at 0.15/0.55 µm, which matches their resistance at DC, halved the error but left 1.3 to 2.2 mV during the integration, and 0.3/1.5 µm overshot to +2.4 mV. With 0.3/0.9 µm the kick changes the top-plate difference by at most 0.17 mV at 0.2 ns after LATCH at all four sign-off corners (0.75 mV at most over 0.15 to 0.3 ns), and an input of +1.5 mV (0.19 LSB) keeps its MSB at each of them. The midscale bench now bisects the converter's own 127/128 transition in normal frames at every corner.

## Comparator noise estimated at the latch's balance point

The model's first noise estimate ran .noise on the whole comparator with LATCH held high, at the DC point where the two latch outputs balance (0.51 V each at tt_1p20V_27C), and integrated the gate-referred spectrum from 2 MHz to 500 MHz. It gave 1.94 mV rms at the gates, more than twice the 0.8 mV budget, and the model's SNDR fell to 45.97 to 46.16 dB over four mismatch samples (`signoff sim signoff/runsar.toml model --samples 10`, stopped after four). Cause: at that balance point the input devices sit deep in triode under a fully on latch, so their gain to the outputs is small and the latch devices' own noise is referred to the gates by a gain far above the G = 0.48 measured at the onset of regeneration. The input is never integrated there. Fix: the estimate now takes the input pair at its bias at the onset of regeneration (tail 74 mV, drains 0.37 V at typical, read from the model's own decision run), and integrates up to 1/(2T), with T = 0.50 ns the time from LATCH to that onset. That gives 0.13 mV at typical. The latch devices' noise, referred by G, is left out of it, and the datasheet calls the figure an estimate.

## Controller clock tree running in power-down

Seen in `make powerdown` on the first routed controller (commit e010839): 11.04 µA on VDDD with PD high at ff, 1.32 V, 85 °C, of which only 1.46 µA was leakage. Cause: the two synchroniser flip-flops and the clock gate sat on the free clock, and the flow's clock-tree step put buffers and two delay cells ahead of the gate to balance those flip-flops, so all of them toggled at 24 MHz in power-down. Fix: PD itself closes a latch-based root clock gate ahead of the synchroniser, so the free clock reaches that one cell. With the ports unbuffered and buf_2 in the clock tree the controller draws 1.90 µA. That was still too much with the analog core's share (design review R16), and the next two entries describe how it was closed.

## Root gate with a built-in inverter on the free clock

The plan's root gate, CLK AND NOT PD, is one kit cell as sg13g2_nor2b_1 (NOT CLK NOR PD). Seen in the flow bench's power-down run of the routed controller at ff, 1.32 V, 85 °C: 1.698 µA on VDDD, of which 1.301 µA was static, and the cell alone drew 0.395 µA in a short ngspice run against 0.645 µA for the latch gate it replaced. Cause: the cell inverts its B_N input, CLK, internally, and that inverter still switches on every clock edge. Fix: an sg13g2_and2_1 with CLK on A and PD through its own sg13g2_inv_1 on B. With B held low no node of the AND gate moves, the pair draws about 8 nA, and the routed controller 1.29 µA. A first try that shared the flip-flops' existing PD inverter stopped the flow in global placement (RSZ-3006), because the resizer could not buffer that high-fanout net ahead of a cell kept from optimisation.

## Extra root-clock edge when PD falls while CLK is high

Seen in the directed RTL test (`make rtl-test`) once the root gate became CLK AND NOT PD: 12 checks failed, and 30 once cases with PD released in each clock phase were added. Cause: when PD falls while CLK is high, the root clock rises at once. The synchroniser's flip-flops have just left their set state, so they counted that edge as a clock edge, and the first frame started one clock early. The convert bench releases PD in that phase too. A PD register on the same clock as the controller would always release it there. Fix: the first synchroniser flip-flop samples PD through three sg13g2_dlygate4sd3_1, so it still reads 1 at the extra edge, and the first frame starts on the same CLK edge as with the latch gate. The flow bench times the extra edge against the delayed PD as a hold check (`release_edge_slack_ns`, 0.338 ns at the fast corner), and with only two delay cells that margin was 0.129 ns, because the clock-tree step added buffers to the synchroniser's clock. Direct co-simulations of the old and new controller in ngspice's d_cosim, with PD released at seven phases, put SAMPLE and DONE at identical times.

## Sampler gates starved near mid-range at the slow corners

Seen in the agreement bench, which is now part of the convert bench, at ss_1p08V_m40C (CI run on commit 88dd835): the model's SNDR is 32.7 dB, with HD3 at −36 dBc, against 48.5 dB at typical. Cause: at 1.08 V and −40 °C a bottom-plate gate has little drive on either device for inputs near 0.5 V, so the plates of the middle bits lag their input by up to 20 ns there and by 1.3 ns near the rails. Gates twice and four times as wide gave 40.1 and 41.0 dB in the model, so width was no mend. Fix: the NMOS halves take their gate from one bootstrap a side (runsar_bootstrap), about 0.95 V above the input at that corner whatever the input. The model then gives 48.5 dB there with Δτ of 0.65 ns (`signoff sim signoff/runsar.toml model --corner ss_1p08V_m40C`), and the NMOS halves are a third of their former width.

## Bootstrap capacitor's lower plate pulled below VSS at the start of the boost

Seen in a short copy of the convert deck with the bootstrap's nodes saved, run by hand at tt_1p20V_27C and ff_1p32V_85C on the first bootstrap: at every start of tracking the capacitor's lower plate fell to −0.42 V for about a nanosecond, and BOOST's gate-to-source voltage on the start device reached 1.61 V at typical and 1.71 V at ff. Cause: the lower plate was released from VSS by the same edge that connected the upper plate to the gates. For that moment the lower plate floated on its junctions, the upper plate shared its charge with the gates, and the lower plate followed it down until the slow input device caught it. Fix: the timing block releases the lower plate (LIFTB) one delay after BOOST, so the gates first rise to about VDDA with the plate held, and only then follow the input. The dip fell to −0.12 V at ff.

At PD release both phases came from gates whose inputs were already high, so LIFTB, one NAND gate, fell before BOOST, one NAND gate and an inverter, and the dip came back at release. LIFTB is now made from BOOST and a delayed copy of it, so it can only fall after BOOST has risen.

## Boosted gate lifted at turn-off

Seen in the same deck at ff_1p32V_85C: when tracking ended the upper plate rose from 1.22 V to 1.59 V, and a gate stood 1.38 V above its input for some 0.2 ns, more than VDDA. Cause: the device that turned the connecting PMOS off pulled its gate to VDDA at once, while the follower NMOS still tied that gate to the capacitor's lower plate, so the fight charged the lower plate up by 0.38 V and the capacitor carried the gates with it. With 1 V of input that would have put about 1.6 V on the sampler's NMOS halves. Fix: the connecting PMOS is turned off by a weak long PMOS from the upper plate, gated by the boosted gate itself, so it only acts once the gate has fallen and the follower has let go. The gate now falls without a bump, and the largest voltage on any boosted device at ff_1p32V_85C is 1.38 V, on the lower plate's grounding device.

## A tenth of the bootstrap capacitor passes at typical

The plan's example of the sampler's planted fault was the bootstrap capacitor at a tenth of its value. In the model at tt_1p20V_27C that gave 46.87 dB with Δτ of 2.9 ns (`signoff sim signoff/runsar.toml model --corner tt_1p20V_27C --samples 0` on a copy of the project with l=1.15u), over the 46 dB limit. The gates still rise about half of VDDA over the input, and the PMOS halves carry the high inputs. A fault that its row cannot see in every sample is no check, so the planted fault is now the capacitor's lower plate wired to VSS, which starves the gates as the input rises: 43.66 to 44.64 dB over the ten model samples at typical. A hundredth of the capacitor gave 40.99 dB, but it is a less likely slip.

## Kept cells left off the supply nets

Found in design review R22 from the pdn step's log (ODB-0383 five times): the root gate's two cells and the three PD delay cells had their VDD and VSS pins on single-pin nets in the routed database, and a CDL netlist written from the flow of commit 4b4f419 showed them as `_unconnected_0` to `_unconnected_9`. The layout still powered them through their abutting rails, but an LVS of the controller would fail. The power-down run could not see it, because the project's own Verilog-to-SPICE writer put every cell on VDD and VSS by pin name. Cause: dont_touch.tcl sets the five cells dont-touch at the start of the floorplan step, and the pdn step's global_connect skips dont-touch instances. Fix: dont_touch.tcl runs add_global_connection for VDD and VSS and global_connect before it marks the cells. A run of flow/run_flow.py with that change alone gave the same setup, hold and release-edge slacks, 0 failed releases of 30 and 1.2908 µA in power-down, and the CDL differed only in those ten pins. The power-down deck is now written from the CDL itself and stops at a cell off its supply, and the flow bench counts such pins under the row `controller_unpowered_pins`.

## Timestep collapse at a clock edge at slow and cold

Seen in `signoff sim signoff/runsar.toml convert` at ss_1p08V_m40C once the bootstraps were in: ngspice stopped with 'timestep too small' at 4.4796 µs, 'cause unrecorded', before the third comparison of the eighth conversion. The same deck with bcs passives had stopped at the same instant before the bootstraps existed (the crossing ss_1p08V_m40C_bcs). A rerun of the deck with every node saved showed nothing moving in the last nanosecond but CLK, which was falling through VDDD/2 at that instant, where the adc_bridge hands it to the logic 1 ps later. No analog node was near a limit, and the solver's steps had just shrunk to 6 ps and were growing again when it failed. Cause, as far as it was found: the 1 ps bridge delay makes XSPICE place the logic's event a picosecond after the crossing, and at that one edge the analog step that has to land there kept failing to converge. Fix: the adc_bridge delays are 10 ps. The same deck then finished, `signoff sim signoff/runsar.toml convert --corner ss_1p08V_m40C` converts all eight codes exactly, and so does the bcs crossing, with the sign-off options unchanged. The extra 9 ps is small beside the 300 ps that d_cosim takes.

## Top switches conducting above VDDA

The top switches were CMOS transmission gates whose PMOS had its gate and well at VDDA while off. At ff, 1.08 V, 85 °C the MSB trial of a full-scale input lifts a top plate to about 1.17 V, with an overshoot to 1.36 V, and the PMOS then conducts from the plate's side. The hold bench, which holds that trial for the eight periods of a search, measured 1.24 LSB of drift there on the circuits of commit c95ae92 (`signoff sim crossings/runsar_crossings.toml hold --corner ff_1p08V_85C`), against 0.006 to 0.022 LSB at the four sign-off corners.

Two convert runs at ff_1p08V_85C showed how much of that corner's gain error the leak explains. One used the old switch, the other a copy whose PMOS gate and well were lifted 0.6 V above VDDA by ideal sources. The transistors' codes were identical in both: the full-scale inputs read 3 and 252 against 1 and 254. The leak caused the model's error instead, because the model's array block read bit steps up to 1.21 LSB while the plate drifted. Without the leak every model code was right and model_error_lsb fell from 3 to 2. The transistors' error comes from the comparator's kick (see the next section).

Fix: each top switch is a lone NMOS on a third bootstrap with VCM as its input. A PMOS with its gate and well lifted far enough to stay off would need a node near 1.45 V that the macro does not have, and a lift referred to VDDA would put 1.69 V across it to the low plate at 1.32 V, over the 1.5 V allowed. In power-down the new bootstrap rests off and two stacked long NMOS a side hold the top plates at VSS. A clamp to VCM had too little gate drive at ss, 1.08 V, −40 °C, and a single 0.15u/0.5u clamp leaked 0.07 LSB over a search at ff, 85 °C. The bottom plates now start tracking one delay later, so that the boosted top gate has risen before they pull on the plates; with two delays the P top plate reached 1.31 V at the start of tracking at ff_1p08V_85C. After the mend hold_drift_lsb is at most 0.012 LSB at every sign-off corner and at the crossing, and at ff_1p08V_85C the model reads every code right.

## Top-plate overshoot at the MSB trial

Seen in the convert bench at ss_1p08V_m40C on commit c95ae92: the N top plate reached 1.387 V at the MSB trial of a full-scale input, 0.307 V above VDDA (`top_excess_v`), against the 0.15 V of design review R5. There were two causes. DRIVEB came from an inverter on DRIVE that carried the eighteen NOR inputs, and it lagged DRIVE by 185 ps at typical and 316 ps at ss, −40 °C, so every pull-down came on 140 to 234 ps after the pull-ups. A plate that should have held VSS floated up with the top plate meanwhile; in a scratch bench of the drivers and the array at typical the MSB plate rose to 0.71 V while bits 6 to 0 were driven up. Second, each plate's own time constant was about 540 ps for bits 7 to 5 and 40 to 300 ps for bits 4 to 0 and the dummies, a ratio of 14.8 at typical.

Fix: the drivers buffer both enables from DRIVE themselves, and the NOR's enable reaches half way about 40 ps ahead of the NAND's, which errs toward the low side, where the plates have 0.38 V to spare. Every slice is sized for the same time constant on its own plate, about 115 ps at typical (the MSB about 250 Ω), its predriver scaled with its output stage, wide outputs in fingers, and bits 1, 0 and the dummies on longer gates at minimum width. The pull-downs are 15 % wider than a match at typical, because matched there they were 1.3 times slower than the pull-ups at both ss corners. With the top switches of the next section, `top_excess_v` is 0.119 V at ss_1p08V_m40C and 0.091 V at the crossing ff_1p08V_85C (runs named in doc/crossings.md).

What did not work, in the scratch bench:

- Sizing each slice for one time constant with the rest of the array held halves the MSB's load and barely changes the small bits', so it left them too fast. Sized exactly that way the top plate overshot 0.060 V at typical and 0.118 V at ss, −40 °C. The own-plate sizing overshoots 0 V there.
- NANDs on DRIVE itself and NORs behind a local inverter gave 1.506 V at typical, because the pull-ups led.
- A NOR as strong as the NAND made the pull-downs lead by about 80 ps, and the low plate fell to −0.148 V.
- A single-finger MSB PMOS got slower as it got wider (10 to 90 % in 321 ps at 18.7 µm, 360 ps at 35 µm) from its drain junction. In eight fingers 30 µm gave 170 ps.

## Full-scale codes pulled toward mid-scale by the comparator's kick at ff, 1.08 V

Seen at the crossing ff_1p08V_85C on commit c95ae92: the full-scale inputs read 3 and 252 against 1 and 254, and ff_1p32V_85C read 2 and 253. In conversion 1 (code 1) the plates differed by +0.43 LSB before the bit-1 decision and by −1.14 LSB 0.2 ns after LATCH rose, because the P bottom plates, pulled down, dipped 77 mV under the kick and the N ones, pulled up, only 64 mV. That is the mechanism of "Converter offset from the comparator's kick on unequal bottom plates" above, at the corner where the NMOS pull-downs have the least gate drive against the PMOS pull-ups' fixed VREF. Fix: the stiffer drivers of the section above (the MSB about 250 Ω against 630 Ω before), with the pull-downs 15 % over a match at typical. `signoff sim crossings/runsar_crossings.toml convert --corner ff_1p08V_85C` on commit 4ca5149 then converted all eight codes exactly, with model_error_lsb 0.

## End transitions shifted by the comparator's kick through the drivers

Seen with the transitions bench (`signoff sim crossings/runsar_crossings.toml transitions --corner tt_1p20V_27C`) on the circuits of commit c95ae92: seven of ten transitions were more than 0.25 LSB off, the lower half about +0.33 LSB and 254/255 −0.26 LSB, while 127/128 was exact and the model put every transition within 0.04 LSB. Four traced runs of the transitions deck at typical, each converting inputs 0.24 LSB inside codes 64, 254 and 2, found the cause. With the plates settled the top-plate difference agreed with the model. When LATCH rose, the bottom plates bounced by about 60 mV and the two sides 2.5 mV apart, which put ±2.3 mV (0.32 LSB) on the top plates while the comparator integrated. Drivers eight times as wide read the same wrong codes, so did top switches whose PMOS gate and well were lifted to 1.8 V, and ideal 20 Ω switches in place of the driver outputs read every code right. Near either end of the range one side holds its plates mostly through pull-ups and the other mostly through pull-downs, so any difference between the two answers to the kick becomes a differential error, which is zero at mid-scale.

The drivers matched for the MSB trial (commit 4ca5149) made it worse at the ends: a traced run read 255 for an input 0.24 LSB inside code 254 and 1 for one inside code 2, with 3.8 mV on the top plates. A scratch bench of the array, drivers, sampler and extracted comparator, with the top plates set by ideal switches and the DAC held at one code, searches the comparator's trip at codes 255, 2 and 128 and gives the end transitions' shift in seven runs. With the NOR predrivers on VDDA it gave +0.32 and −0.28 LSB at typical and +0.05 and +0.03 LSB at ff_1p32V_85C, and no NMOS width held typical, ss_1p08V_m40C and the crossing ff_1p08V_85C all under 0.4 LSB, because the pull-downs' gate drive follows VDDA while the pull-ups' is VREF. Fix: the NORs pull up from VREF, so both output devices have 1.0 V of gate drive at every supply, and the output NMOS are 1.2 times their former width. The scratch bench then gives 0.14 to 0.22 LSB at both ends at tt_1p20V_27C, ss_1p08V_m40C, ss_1p08V_85C, ff_1p32V_85C and ff_1p08V_85C. What is left is the ratio of NMOS to PMOS between the process corners, which pulls typical and ss one way and ff the other.

## Top plate past VDDA at a bit trial

Seen in `signoff sim signoff/runsar.toml convert --corner ss_1p08V_m40C` on commit f316c7b, the first with the NORs on VREF: top_excess_v rose from 0.119 V to 0.204 V. The peak was not at the MSB trial but at the bit-6 trial of the −FS input, where the MSB plate is cleared as bit 6 is set. Bit 6's pull-up came on before the MSB's pull-down, so the MSB plate floated up to 1.18 V with the top plate, and the top plate reached 1.284 V. A slice turned its pull-up on through the NAND's pull-down and its pull-down on through the NOR's two series PMOS at half the output NMOS's width, which the lower gate drive from VREF had made slower. In a scratch bench of the array, drivers and sampler that clears the MSB and sets bit 6 at once, the top plate went 0.284 V past VDDA at ss_1p08V_m40C, against 0.208 V with the NORs on VDDA. Fix: the NOR's PMOS are 1.5 times the output NMOS and the NAND's D-gated PMOS a quarter of the output PMOS, so a cleared bit lets go of VREF and takes VSS faster than the next bit's pull-up comes on. The scratch bench then gave 0.146 V, and NOR PMOS at the output NMOS's width gave 0.181 V. The comparator trip shifts were unchanged.

## Code lines loaded with 50 fF

Seen in the CI run on a fresh clone of commit 5fb4338: the flow bench's converting run stopped with 'timestep too small' at 458.7 ns, at node cmp. The short simulation of the drivers and timing block that gives the controller's output loads had found 50 fF on DAC7, 26 fF on DAC6 and 13 fF on DAC5, against 3.9 fF before, because the predrivers that now scale with their output stages sat straight on the code lines. The same converting deck with 3.9 fF on DAC7 to DAC4 ran through. Fix: each code line is buffered inside the drivers by one small inverter and a sized pair, so the controller sees about 3 fF a line. Every P slice takes its bit after two inverters and every N slice its complement after three, so no cleared bit lets go later than the bit set with it. In the scratch bench of the bit-6 trial at ss_1p08V_m40C the top plate went 0.132 V past VDDA, against 0.146 V unbuffered.

## Flow bench's converting run lost node cmp

Seen in the CI runs on fresh clones of commits 5fb4338 and 314113e: the flow bench's converting run stopped with 'timestep too small, trouble with node "cmp"', at 458.7 ns with 50 fF on DAC7 and at 500.5 ns with the buffered code lines' 3 fF. Node cmp carries only gate inputs of the controller behind its 50 Ω source, and the run allowed steps up to 1 ns. The failing deck ran through with 3.9 fF on DAC7 to DAC4, failed at 271 ns with 10 fF added on cmp, and ran through with steps of at most 0.2 ns. Cause, as far as it was found: a numerical fragility of that node, which moved with small changes of the loads. Fix: the converting run's largest step is 0.2 ns. It is a bench setting of the flow's own deck, and the sign-off options are unchanged.

## Model blind to top switches that do not reset the top plates

Seen in the CI run on a fresh clone of commit 3226bb2: the planted fault that wires the bootstrap capacitor's lower plate to VSS was no longer caught by model_sndr_typical (47.23 dB against the row's 46 dB), while the transistors converted every input to about code 131 (code_error_lsb 120). Since commit 47ecb83 the top switches run on a third bootstrap of the same cell, so the fault also leaves their gates at about 1.1 V, 0.4 V above VCM. The top plates were then hardly reset while tracking, and each sample kept most of the one before. The model had no term for that. Its sampler block simulation saw only smaller bottom-plate delays (Δτ 2.04 ns against 2.77 ns before), because the loosely held top plates lighten the bottom plates' load. Fix: the model holds each sample with the residue r = exp(−T/τ_top) of the last one, where τ_top is fitted to the top-plate difference on the sampler run's ramps and T is the controller's four tracking periods (doc/model.md). From the faulted run's block simulations the fit gives τ_top = 159 ns, r = 0.35 and 40.7 dB; from the clean ones τ_top = 0.52 ns, r = 0 and the same 48.64 dB as before.

## Time step too small at ss, −40 °C with trtol at 7

ngspice lowers the time-step tolerance trtol from its default of 7 to 1 in any deck with XSPICE devices, here d_cosim and its bridges, and the whole-core decks ran that way until now. Setting it back to 7 (`set xtrtol=7`) cut the time points of the first 1.6 µs of the convert deck at typical from 12205 to 7584 and its CPU time from 168 s to 122 s, with every comparator decision the same and the settled top-plate difference before each decision within 1.3 µV. `signoff sim signoff/runsar.toml convert` with it at the four corners gave the same eight codes at typical, ss_1p08V_85C and ff_1p32V_85C, the other figures within 1.4 % (the top plates' and boosted nodes' peaks, read between time points, up to 15 mV apart), and at ss_1p08V_m40C stopped with 'timestep too small' at 4.646 µs, a time step of 6.25e-22 s. Cause: the coarser steps of the looser tolerance, on a deck that converges with the tighter one; ngspice recorded no node. Fix: trtol 3 (`set xtrtol=3`). The same ss_1p08V_m40C deck then ran through in 679 s of CPU with 35200 time points, against 922 s and 47575 with trtol 1 and 775 s with 2, with the same eight codes, top_excess_v 0.1107 V against 0.1107 V, and the other figures within 0.5 %. The runs were direct ngspice runs of the generated deck, each on its own core.

## Phase delays slowed by their own wiring once drawn

Seen in `signoff run signoff/timing.toml` on the first drawing of the timing block: the bench's least gap was 1.98 ns at typical on the extracted netlist, against 1.01 ns on the schematic. Each phase delay is two starved inverters with 1 µm gates, which drive a few femtofarads of gate, and the drawing added 2.7 fF of wire on each inner node and up to 12 fF on a delay's output (sd runs to four gates). The gates had been placed in the schematic's order, so the consumers of sd, sdd and sddd lay up to 25 µm from the delays. Fix: the three delays and the five gates that take their outputs sit together, which gives 1.67 ns at typical. The remaining slowing is the columns' own straps and risers, and the converter takes it, since the phases only need their order.

## Bit weights pulled by the column tracks

Seen on the first extraction of the drawn array (`signoff sim signoff/cdac.toml cdac_weights --corner tt_1p20V_27C`, on a working copy before the first commit of layout/runsar_cdac.py): bit 6 weighed 63.63 units and bit 3 8.18, an error of 0.37 LSB against the row's 0.1 LSB. The extracted capacitance from a bit's wiring to its top plate was 0.46 to 0.66 fF a unit, highest for the bits with the fewest units in a column. Each column's Metal3 tracks saw the top plate's sheet through the gaps between the plates, so a bit's weight grew with the length of its tracks. Fix: a Metal4 grid on VSS over every gap, with a hole around each unit's stub. Strips over the row gaps alone gave 0.21 LSB, since the tracks still saw the sheet past the plates' sides, and the full grid gave 0.080 LSB.

## Outer units lighter than inner ones

Seen in the same bench after the shield grid: bit 5 weighed 31.92 units, 14 of its 32 units sitting on the grid's edge, against 30 of 128 for bit 7. An outer unit sees the sheet only up to the sheet's edge, which must stay 1.64 µm (TM1.b) from the ring's TopMetal1 band, where an inner unit sees it over the whole gap. Fix: the ring's band leans outward so the sheet reaches 1.72 µm past the outer units' centres (0.058 LSB), and the dither matrix of the placement is offset so that the outer unit sides fall to bits 7 to 4 as 32, 16, 8 and 4, in proportion to their size (0.021 LSB).

## TopVia1 off the dummy band, passed by the kit's deck

An off-by-one in the list of gaps along the ring's rows put one TopVia1 of each row band 2.2 µm beyond the ring's outer corner, on no metal at all, and left the gap next to the inner corner without one. The kit's DRC deck passed the cell, because none of its rules flags a TopVia1 with no metal around it. Found by checking every cut of the GDS against the metals above and below it with KLayout's Region, and fixed in the script before the first commit. The cut outside also stretched the cell's bounding box by 0.86 µm a side.

## Driver PMOS off the 5 nm grid

Seen in `signoff run signoff/driver.toml` on commit 359ddc5: LVS reports XP3/XMpb and XN3/XMpb as 0.1575 µm in the schematic and 0.16 µm in the layout. The NAND's EN-gated PMOS is wp/8, which for bit 3 (wp = 1.26 µm) is off the kit's 5 nm grid, and LVS allows 1 %. The PCell snaps it to 0.155 µm and then draws no contacts, so the layout draws 0.16 µm. Nothing drawn on the grid can be within 1 % of 0.1575 µm. Fix: a floor of 0.16 µm on that device in the netlist and the script (`w={max(wp/8, 0.16u)}`), which moves bit 3 and the 0.15 µm devices of bits 2 to 0 and the dummies, all of them the "no hurry" release of pg at DRIVE's fall. `signoff run -j 2 signoff/driver.toml` then gave SIGNOFF PASS with the same settling figures to 0.001 ns.

## Drawn straps that missed narrow PCells

Seen in the first `signoff run signoff/driver.toml --only drc,lvs` of the drawn drivers: the layout had 296 nets against the schematic's 128, with the outputs of bits 2 to 0 and the dummies missing their NMOS, and DRC gave 182 M1.d and M1.b errors. Below 0.3 µm the kit's PCell draws its diffusion as two 0.3 µm contact pads, and its Metal1 stops 0.025 µm short of the pads' edge. The script started each strap at the active edge, so the straps of the narrow devices touched nothing and left a sliver beside the PCell's Metal1. Fix: every strap starts 0.1 µm inside the active area. The PCell also leaves out the contacts of a width under 0.3 µm that is off the 10 nm grid (0.255 and 0.235 µm here), so the script adds them on its pads.

## Bootstrap boost shared with its own wiring

Seen in `signoff sim signoff/sampler.toml sampler_tau --corner ss_1p08V_m40C` on the first drawing of the bootstrap, which was not committed: Δτ was 1.20 ns against the 1 ns bound and the least gate drive 0.82 V, where the schematics gave 0.47 ns and 1.01 V. Direct ngspice runs of the generated deck with one block extracted at a time put most of it in the bootstrap (0.92 ns and 0.87 V with the sampler as a schematic), and the same extracted bootstrap with its wiring capacitors deleted gave 1.02 V again, so the devices' drawn diffusions were not the cause. Every track ran across the full 12 µm of the cell, so GATE carried 15.0 fF and top 11.0 fF. The worst part was the 5.7 fF between GATE and pg and 3.3 fF between top and pg, because pg sits at VDDA while the capacitor charges and falls to bot when the boost starts, which pulls GATE down with it. Fix: every track only as long as its connections, top and GATE side by side, pg at the far end of the channel next to VSS, and the top plate's via stack moved beside the PMOS. GATE then carries 4.7 fF and top 7.5 fF, and the bench gives 0.685 ns and 0.917 V at that corner.

## Narrow PCell transistors left open by their straps

Seen in `signoff run signoff/sampler.toml --only lvs` on the first drawing of the bootstrap: 15 nets in the layout against 11, with the two 0.15 µm × 0.5 µm devices unconnected. For widths under 0.3 µm the kit's PCell draws a dog-bone diffusion and starts its Metal1 strips 0.02 µm inside it, so a strap drawn from the diffusion's edge does not touch the strip. Fix: straps start at the middle of the diffusion. The PCell also holds each Metal1 strip twice, so the scripts read the strips' positions from the merged Metal1.

## Measures repeated after a control-block transient

A bench with `.meas` lines and its `tran` inside `.control`, run in ngspice's batch mode, ran the transient and its measures twice, the second time with "insertnumber: fails" on each `param` measure, and signoff read the failed copies. Fix: the sampler bench runs `.tran` outside the control block, which then holds only `set num_threads=1` and the saves. ngspice runs the control block first, so the setting still applies.

## Floating plates without an operating point

Seen in the sampler bench at ss_1p08V_m40C: dynamic and true gmin stepping and source stepping all failed and ngspice fell back to a transient operating point, because every plate floats while the bench starts in the hold state. Fix: `.ic` puts each bottom plate at its side's first input and the top plates at VCM, where the last tracking phase would leave them. The operating point then converges by gmin stepping at every corner, and Δτ at that corner moves from 0.685 to 0.696 ns.

## Sampler spread over its bound on the drawn array

Seen in the first convert runs on the extracted core (`signoff sim signoff/runsar.toml convert` at the four corners on commit 4609433): the model's sampler block simulation gave a spread of 1.381 ns at ss_1p08V_m40C and 1.254 ns at ss_1p08V_85C, over the design's bound of 1 ns, while the sampler's own bench passed at 0.695 ns. The sampler's bench loaded each plate with its MIM alone, and the drawn array gives every bottom plate a further 43 to 66 % of its MIM to VSS (224 fF on bit 7), mostly through the shield grid that keeps the column tracks off the top plate. With those loads added to its bench the sampler gave 1.143 ns. Wider NMOS halves made it worse, since their gates share the boost. Fix: the bench now carries the array's loads to VSS, and C_B is 410 fF (16.5 µm square) in place of 200 fF, which raises the gate drive at ss_1p08V_m40C from 0.913 V to 0.990 V and brings the spread to 0.811 ns on the extracted cells.

## Whole-core decks stopped by the runner's own time-out

Seen in the CI run on eight cores on a fresh clone of commit 87a503c: three of the four convert runs failed with "timed out after 1200 seconds", and every row that they feed gave no value. The runner gave each ngspice run at most 1200 s of wall time. On the extracted core a convert deck takes 820 to 1020 s of CPU, and with eight simulations at once on eight cores it ran 1015 to 1193 s in the CI run on commit 46ac580, which passed by 7 s. Fix: the runner sets no time-out of its own, and the bench's 40 minutes in signoff/runsar.toml bound the whole command.
