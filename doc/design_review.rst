Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and the plan, and who worked concrete cases through it by hand. A second reading of the plan later added R11 and R12, a reading of the first landed circuit and its waveforms added R13 to R15, the routed controller's power-down run added R16, a review of the plan's second revision added R17 to R21, and a review of the controller's clock stop and CI budget added R22 and R23. Each finding below changed the plan or the design, and the last column names the test or run that covers it. Where that test or run does not exist yet, the row says so, and the missing part is listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The offset budget counted only ΔVT and Δβ. The kit also draws ΔL = 2 nm and ΔW = 4 nm for each instance, not scaled by area. At L = 0.13 µm the pair's ΔL/L alone is 2.2 % and about 4.4 mV of offset.
     - high
     - Input pair at L = 1 µm, 7 fingers of 2 µm a side, each finger its own instance so that it draws its own ΔL.
     - ``offset_sigma``, 30 samples at typical on the extracted comparator (``signoff run signoff/runsar.toml``).
   * - R2
     - The budget left out the cross-coupled NMOS pair, whose ΔVT is referred to the input by G = g_ds/g_m of the triode input devices. With the plan's G = 2 it added 4 mV.
     - high
     - G was measured on the cell by putting a 10 mV source in series with the gates of one latch half (trip moved 4.8 mV, so G = 0.48). The latch pair is 3 fingers of 3/0.35 µm a side, 3.15 µm² against 7.6·G² = 1.75 µm².
     - ``offset_sigma``, and ``decision`` prints V_DS/V_ov of the input devices at the onset of regeneration (``vds_over_vov_onset``) and with the outputs 50 mV apart (``vds_over_vov``).
   * - R3
     - The sampler's time constant varies with the input, and its even part becomes HD3 of a sine. The SNDR row is judged on the model, which had no sampler term.
     - high
     - Bottom-plate TGs sized by weight from 3/6 µm for the MSB. A DC sweep of the TG gives 0.7 to 2.2 kΩ over 0 to 1 V at typical, so Δτ is about 0.7 ns on the MSB's 0.46 pF.
     - The model's sampler block simulation (``model_sampler``) reads each bottom plate's delay behind its input at 1 MHz over 0 to 1 V. The ``model`` bench prints ``sampler_delta_tau_ns`` and the model's HD3 (``harmonic_dbc``) at typical for every mismatch sample, and ``convert`` prints both at every corner beside its DC run. The datasheet's Δτ table comes from those runs.
   * - R4
     - Each comparator output drove one NAND input whose load depends on the state that the SR latch holds, so normal and test-mode frames could trip at different points. A bench that starts from PD release would hide it.
     - medium
     - Each comparator output drives a matched inverter pair, which drives the NAND input nearest VSS. The testmode bench runs two frames a point and judges the second. The decision bench presets the latch to the opposite state for each polarity.
     - ``testmode_trip`` and ``decision_time``.
   * - R5
     - In test mode the DAC takes the whole code at once, so TC = 255 at Vin = −1 V puts the top plates at 1.65 V and −0.15 V. A higher VCM adds to this in normal frames too.
     - medium
     - VCM = 0.70 V, so VCM + α·VREF/2 = 1.17 V, 0.09 V above VDDA at 1.08 V. The datasheet limits the test-mode input to within 1.0 V of the trip point of the code under test.
     - The test-mode window runs at TC = 0 and 255 at the window edges, at ss_1p08V_m40C and ff_1p32V_85C (doc/crossings.md): the plates reach 1.207 V, 0.127 V above VDDA, and the normal frame after each test frame converts within 1 LSB. ``convert`` prints ``top_excess_v`` at every corner, and each plate's excess in the −FS and +FS frames, under the project's row ``top_excess`` at 0.15 V (0.111 V at ss_1p08V_m40C, 0.083 V at ss_1p08V_85C, −0.030 V at typical and −0.135 V at ff_1p32V_85C in the CI run on a fresh clone of commit e5d9699, and 0.085 V at the crossing ff_1p08V_85C (doc/crossings.md)). The top switches are NMOS on a bootstrap with VCM as its input, so a plate above VDDA no longer leaks to VCM (``hold_drift`` below 0.25 LSB, 0.007 to 0.012 LSB at the four corners in the same CI run, and 0.010 LSB at the crossing ff_1p08V_85C against 1.24 LSB with the former CMOS top switches).
   * - R6
     - The DAC settling line was 0.5 mV, but the MSB group is 0.51 pF at the wcs corner and the driver was not counted.
     - low
     - Reference drivers with close to matched pull-up and pull-down, about 250 Ω for the MSB at typical since the MSB trial's mend (630 Ω before), each slice about 120 ps on its own plate, inside the 17 ns window at c3.
     - ``convert`` prints ``msb_drift_mv``, the top-plate change over the last 2 ns before the MSB comparison, at every corner.
   * - R7
     - The VREF energy was overstated (2.5 pJ against 1.24 pJ mean a conversion).
     - low
     - Budget corrected.
     - ``supply_current``, with ``vdda_current_ua`` and ``vref_current_ua`` printed apart by ``convert``.
   * - R8
     - CMP was listed at the VDDD level but came straight from the SR latch on VDDA.
     - low
     - CMP passes through the controller without a register and leaves on a VDDD buffer.
     - ``convert`` checks that CMP equals CODE[0] at every DONE (``cmp_mismatches``), and the ``logic`` bench checks CMP_OUT against the comparator input at every step of every frame (``logic_bench``).
   * - R9
     - Two whole-core DC runs at each corner and a serial bisection at typical, with an unmeasured run time, could exceed the CI budget.
     - low
     - The time of one convert run is recorded at every corner from the sign-off report.
     - The run times in the README's testbench table. The model's agreement now shares the conversion rows' DC run (R20), so CI makes one whole-core DC run a corner.
   * - R10
     - The plan's "triode input devices" must hold at the instant of regeneration, or the offset law is a StrongARM latch's.
     - medium
     - The input devices start each evaluation saturated and enter triode as their drains fall. G is taken at the onset of regeneration, where the decision is made.
     - ``decision`` prints both operating points at every corner.
   * - R11
     - With PD high and CLK running at ff, 1.32 V, 85 °C, the controller's clock tree and some 30 flip-flops still toggle on VDDD, about 11 µA, while the power-down row measured only VDDA and VREF.
     - high
     - PD holds the root clock, CLK AND NOT PD, low, so no clocked cell sees the free clock in power-down. Behind it the two-flop synchroniser releases PD and opens a second gate for the frame logic (R16 and R19 have how the first fixes fell short). ``convert`` adds the bench's VDDD current to ``powerdown_current_ua``.
     - ``powerdown_current`` for the analog core and the bench's interface buffers, and the project's row ``controller_powerdown`` for the routed controller, which the ``flow`` bench simulates on the kit's standard-cell netlists in power-down at ff_1p32V_85C.
   * - R12
     - VDDA and VDDD may differ by 0.24 V while VDDD-level signals drive gates on VDDA, so a high input leaves the PMOS partly on and draws static current, most of all in power-down.
     - medium
     - VDDA and VDDD come from one supply with at most 50 mV between them, as the port table states. Every whole-core bench runs VDDD 50 mV below VDDA.
     - ``powerdown_current`` at ff, 1.32 V, 85 °C, and every ``convert`` corner. A direct ngspice run of the convert deck cut to its first 600 ns (power-down, CLK running) at ff_1p32V_85C showed the case: VDDA drew 0.16 µA with VDDD 50 mV low and 0.92 µA with VDDD at 1.08 V.

   * - R13
     - The converter decided wrong where the comparator alone did not. At tt, 1.20 V, 27 °C an input of +0.5 LSB read 127 with −3.7 mV on the top plates in favour of the MSB, and the 127/128 transition sat at +4.03 mV. The decision bench feeds the comparator through equal 1 kΩ resistors and cannot see it.
     - medium
     - The comparator's kick returns through the array to the bottom plates, and the small bits' minimum-width pull-ups gave way more than their pull-downs, so at the MSB trial the two top plates moved apart by about 4 mV while the input pair integrated. Bits 4 to 0 and the dummies now have 0.3 µm NMOS and 0.9 µm PMOS drivers (doc/failures.md).
     - ``midscale``, a search over normal frames, prints ``trip_normal_mv`` at the three corners other than typical, where the testmode bench's own normal search prints it, and the project's own rows ``midscale_transition`` and ``midscale_transition_typical`` hold it within 0.5 LSB (0.05 to 0.10 LSB in the CI run on a fresh clone of commit e5d9699). The five-sample mismatch run is in doc/crossings.md. The model takes the array's share of the offset, with the comparator's kick, from its own array block simulation (``midscale_offset_mv``).
   * - R14
     - At ss, 1.08 V, −40 °C the input devices are still saturated when the outputs first differ by 1 mV (``vds_over_vov_onset`` = 1.46, 0.58 at typical), so the offset law there may not be the one the sizing assumed.
     - medium
     - No change. Raising VCM to the R5 ceiling of 0.76 V only moved the figure to 1.16 and left the decision time unchanged. The latch pair's referral G was measured at that corner instead, with 10 mV in series with one latch half's gates, in direct ngspice runs of the offset deck with nominal models. G is 0.56 there against 0.48 at typical, so the latch pair stays above 7.6·G² = 2.4 µm² and the offset budget holds. The offset rows are judged at typical, where the onset is in triode.
     - ``decision`` prints both operating points at every corner and at the crossings (doc/crossings.md). On the extracted comparator the onset figure is 0.90 at ss, 1.08 V, −40 °C and 0.80 to 1.06 at the other corners (CI run on fd0dd01). The G runs are described in doc/comparator.md.
   * - R15
     - The MSB bottom-plate gate's on-resistance rises from 250 Ω at 0 V to 11.5 kΩ at 0.5 to 0.6 V at ss, 1.08 V, −40 °C, so the sampling time constant moves by about 5 ns over the input range there and HD3 reaches about −42 dBc by hand. The SNDR row is judged at typical only.
     - medium
     - The model takes the sampler's τ against input from a block simulation at every corner, and the model's SNDR is held at 46 dB at every corner. The first sampler gave 32.7 dB at ss_1p08V_m40C and 45.1 dB at ss_1p08V_85C (CI run on commit 88dd835), and wider gates alone did not reach 46 dB. The NMOS halves of the bottom-plate gates now take their gate from one bootstrap a side (``runsar_bootstrap``), about 0.96 V above the input at ss_1p08V_m40C, and are a third of their former width.
     - ``convert`` prints the model's SNDR and ``sampler_delta_tau_ns`` at every corner from that corner's own sampler block simulation, under the project's row ``model_sndr_corners``, and the model bench's nominal run at typical under ``model_sndr_typical`` (48.55 to 48.69 dB, Δτ 0.25 to 0.66 ns, in the CI run on a fresh clone of commit e5d9699). The five crossings give 48.56 to 48.71 dB on commit ea3b129, against 46.24 to 48.69 dB with the former top switches (doc/crossings.md).
   * - R16
     - The first fix of R11 left the two synchroniser flip-flops and the clock gate on the free clock. On the routed netlist the clock-tree step put buffers and two delay cells ahead of the gate to balance those flip-flops, and the controller drew 11.04 µA on VDDD in power-down at ff, 1.32 V, 85 °C (1.46 µA of it leakage).
     - high
     - PD closes a root clock gate ahead of the synchroniser, the ports are left unbuffered, and the clock tree uses buf_2. The controller now draws 1.90 µA (1.26 µA of leakage and about 0.64 µA in the root gate's own clock inverters). With the analog core's 0.16 µA that is 2.06 µA, and 2.22 µA with the bench's interface buffers, against 2 µA, so the row is not met yet. An OR gate in place of the root latch gate gave 1.21 µA but sends a runt clock pulse to the frame logic when PD rises, and was not taken.
     - ``make powerdown`` on the routed netlist on commit 88dd835, ``rtl-test``, ``logic`` and ``reset`` on the changed controller, and ``flow``. R19 closes the rest.
   * - R17
     - The plan let the MSB take its plate first through an earlier DRIVE. For a −FS input the other plates then float, so the top plate follows the MSB plate almost fully (about 0.79 V) and reaches about 1.49 V, 0.41 V above VDDA at 1.08 V, worse than the overshoot it was meant to cure. The overshoot of a +FS input comes from the ratio of the plates' time constants, which an earlier edge does not change.
     - high
     - One DRIVE edge for every slice, each slice and its predriver sized for one plate time constant (slowest to fastest at most 1.3), and ``top_excess_v`` printed for both polarities on both sides.
     - Built with one DRIVE edge: each slice is sized for one time constant on its own plate (the MSB about 250 Ω), both enables are buffered from DRIVE inside the drivers, the NORs pull up from VREF, and a cleared bit's pull-down comes on faster than the next bit's pull-up. ``convert`` prints ``top_excess_v`` and ``top{p,n}_excess_{negative,positive}_v`` at every corner under the project's row ``top_excess`` at 0.15 V (0.111 V at ss_1p08V_m40C, 0.083 V at ss_1p08V_85C, −0.030 V at typical and −0.135 V at ff_1p32V_85C in the CI run on a fresh clone of commit e5d9699, and 0.085 V at the crossing ff_1p08V_85C (doc/crossings.md)). The slowest to fastest own-plate time constant, in a scratch bench of the drivers and the array on the tree of commit 838878a, was 1.19 to 1.47 by the 10 to 90 % time and 1.08 to 1.32 by the time to 63 %, over the four corners, so r ≤ 1.3 is not met by every measure; sizing to r with the rest of the array held brought the overshoot back (doc/failures.md). The old overshoot came mostly from DRIVEB lagging DRIVE (doc/failures.md).
   * - R18
     - At the start of tracking a bottom plate can sit at the opposite rail from the input, and the P dummy always does. A bottom-plate gate boosted at once to about 0.91·(VDDA + V_IN) is 2.1 V at 1.32 V and +1 V of input against a drain at VSS, beyond the 1.5 V of R5 until the plate follows.
     - medium
     - The boost starts with the PMOS halves while the bootstrap capacitor's lower plate is still held at VSS, so the gates first rise only to about VDDA. One delay later the lower plate is released and follows the input through a long device, slower than the plates follow their input. The largest V_GS and V_GD of every device on a boosted node is printed at every corner.
     - ``convert`` prints ``boost_gs_DEVICE_v`` and ``boost_gd_DEVICE_v`` for the eight devices of each bootstrap and the nine NMOS halves, and their largest, under the project's row ``boost_stress`` at 1.5 V (1.267 to 1.387 V at the four corners in the CI run on a fresh clone of commit e5d9699). The stiff-source run, ``boost_step`` with 50 Ω and −FS, +FS, −FS at ff_1p32V_85C, gave 1.428 V on the top switch's gate, and the five crossings 1.27 to 1.39 V (doc/crossings.md, commit ea3b129). ``boost_release`` holds the gates' fall to a tenth of VDDA ahead of DRIVE (0.59 ns at ss_1p08V_m40C, the least, same run).
   * - R19
     - An OR root gate falls with PD when PD is released while CLK is low and rises again at the next CLK edge. The frame gate, opaque throughout power-down, may still hold the cut frame's enable, so that edge can reach the frame flip-flops inside their recovery time from PD, and the first frame can run as a test frame or give DONE with code 0. The zero-delay RTL test cannot see it.
     - high
     - The root clock is CLK AND NOT PD, low throughout power-down, so the frame gate's latch stays transparent with its enable at 0. It is an sg13g2_and2_1 with PD through its own sg13g2_inv_1, because the one-cell sg13g2_nor2b_1 switches its internal inverter with the free clock. Its extra rising edge, when PD falls while CLK is high, made the synchroniser start the first frame a clock early, so the first synchroniser flip-flop samples PD through three delay cells (doc/failures.md).
     - The ``flow`` bench: a gate-level Icarus run of the routed netlist with its SDF delays at the slow and fast corners releases PD 0 to 0.5 ns before a rising CLK edge in 50 ps steps and at four clear phases, and checks the first frame's CODE and DONE (project row ``controller_release``, 0 of 30 in the CI run on a fresh clone of commit 0100282). A hold check times the extra edge against the delayed PD (``controller_release_edge``, 0.338 ns at the fast corner and 0.824 ns at the slow), and the routed controller's power-down current is held by ``controller_powerdown`` at 1.5 µA (1.29 µA, so 1.45 µA for the macro with the analog core's 0.163 µA). The RTL test releases PD in both clock phases.
   * - R20
     - The plan's 200 CPU-minutes left nothing for the second revision. ``time`` around .ci/run on a fresh clone of commit 8f1e6de measured 196 CPU-minutes and 38 minutes on eight cores, so a two-core machine needs at least 98 of CI's 120 minutes before the bootstrap, the drawn blocks and their extraction are added.
     - high
     - A budget of 150 CPU-minutes for the whole .ci/run. One DC run a corner serves the conversion rows and the model's agreement (the ``convert`` bench runs the model's block simulations beside it), the comparator's offset is found by a seven-step search inside one ngspice run in place of a 100-cycle ramp, the converter's trips are found from a pair of runs at the expected trip placed by the top-plate difference, and the sampler fault is aimed at the model's SNDR of the typical ``convert`` run in place of the ten model samples. Since commit e5d9699 it is aimed at the model bench's one nominal run at typical, a sixth of a ``convert`` run.
     - .ci/run prints its own user plus system time. The CI run on a fresh clone of commit 0100282 took 80.5 CPU-minutes and 15.1 minutes on eight cores, and a run pinned to two cores on commit 6f21dc0 took 79.2 CPU-minutes and 40.6 minutes. The README's testbench table gives each bench's CPU time from that run.
   * - R21
     - The planted tenth-width MSB gate stops applying once the sampler is rewritten, and under a boosted gate it barely moves the SNDR, so the fault check would fail and the circuit fault that moves the model's figure would be lost.
     - high
     - The sampler's fault moves to the bootstrap. The plan's example, the capacitor at a tenth, gave 46.87 dB at typical and would pass its row, so the planted fault is the capacitor's lower plate wired to VSS, which starves the gates as the input rises (doc/failures.md). It is aimed at ``model_sndr_typical``, now the model bench's nominal run at typical. Since the top switches run on a third bootstrap of the same cell (commit 47ecb83), the patch also starves their gates, and the model gained the top plates' reset residue, without which it passed this fault (doc/failures.md).
     - The fault check of ``signoff run``: caught by ``model_sndr_typical`` at 44.26 dB (CI run on a fresh clone of commit 2999081); not caught at 47.23 dB once the top switches shared the cell (CI run on a fresh clone of commit 3226bb2), and caught at 40.72 dB with the residue of 0.35 that the model now fits (CI run on a fresh clone of commit e5d9699). The model bench's ten samples at typical on a copy of the tree of commit c6a3384 with the patch applied (``signoff sim signoff/runsar.toml model --corner tt_1p20V_27C -j 3``) gave 43.66 to 44.64 dB, so the ``sndr`` row fails in every sample.
   * - R22
     - The root gate's AND gate and inverter and the three PD delay cells are set dont-touch before the pdn step, and global_connect skips dont-touch instances (ODB-0383 five times in the pdn log). Their VDD and VSS pins sat on single-pin nets in the routed database and in every netlist written from it, so an LVS of the controller would fail. The layout powered them only because their rails abut the rows'.
     - medium
     - ``flow/dont_touch.tcl`` runs ``add_global_connection`` for VDD and VSS and ``global_connect`` before it sets dont-touch. The power-down deck is now written from the flow's own CDL netlist and stops at any cell off its supply. The project's former Verilog reader had put every cell on VDD and VSS by pin name, which hid the fault.
     - The ``flow`` bench counts the cells' supply pins that are not on VDD or VSS in the CDL netlist, under the project's row ``controller_unpowered_pins`` (0 in ``signoff sim signoff/runsar.toml flow`` on commit c7a39c5, with the slacks, the 30 releases and the 1.29 µA in power-down unchanged).
   * - R23
     - CPU time differs between machines. .ci/run on a fresh clone of commit 4b4f419 took 80.5 CPU-minutes on one machine and 110.8 on another, so a budget met at 150 on a fast machine is about 210 on a slow one, 105 minutes on two cores against CI's 120.
     - medium
     - The budget stays 150 CPU-minutes as .ci/run prints it, for every step, with a run pinned to two cores stated. Each bench's CPU time is part of its design: with the bootstraps a ``convert`` run at typical costs 522 s against 414 s, and the flow bench's converting frame about 4 CPU-minutes.
     - .ci/run prints its own user plus system time: 102.4 CPU-minutes and 20.9 minutes on eight cores on a fresh clone of commit 2999081, and 126.8 CPU-minutes and 25.7 minutes on the same machine later on commit e1b6e6b (the same circuits, every bench a fifth to a third slower), so the margin to 150 for a slower machine is thin. Pinned to two cores on a fresh clone of commit 127f273, with the same circuits and benches, it took 56.5 minutes of CI's 120 and 109.9 CPU-minutes, with every spec and fault line as in the eight-core run. The README gives each bench's CPU time from the eight-core run. On the drive-and-top circuits .ci/run took 188.3 CPU-minutes on a fresh clone of commit 3226bb2 (and 200.6 in the project's CI on commit 866828b, where its sampler fault was missed); with the time-step tolerance of 3, the coarser step ceilings of the decision and offset decks, the typical midscale search shared with the testmode bench and the sampler fault on one model run, it took 134.9 CPU-minutes and 29.6 minutes on eight cores on a fresh clone of commit e5d9699, and 115.1 CPU-minutes and 26.0 minutes on a fresh clone of commit ea3b129 (documents only changed), with every spec row met and every fault caught.

One finding was not taken. A reviewer read the limits as running ``offset_sigma`` and ``sndr`` at every corner. A row with samples and no corners runs at the typical corner alone, so both run at typical, and ``model_agreement`` runs at every corner as intended.
