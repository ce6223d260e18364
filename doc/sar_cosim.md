# Controller co-simulation

In the whole-core benches the controller is its own RTL, run by Icarus inside ngspice's d_cosim model. `make rtl` compiles rtl/runsar_sar.sv and the wrapper rtl/runsar_sar_cosim.sv into build/rtl/runsar_sar.vvp, and that file must exist before a bench runs. The wrapper gives the controller one input vector and one output vector, because Verilator's flow reorders ports and one wrapper serves both simulators. Its bit order is tabled at the top of the wrapper.

A bench includes benches/sar_io.inc and places the subcircuit runsar_sar_io once. Every input is read by an adc_bridge with its threshold at vddd/2, and every output leaves through a dac_bridge and a kit buffer on VDDD (sg13g2_buf_1 into the core, sg13g2_buf_2 onto the macro pins). The bench sets `.param vddd`, normally to vdd − 0.05. CMPIN comes from the SR latch on VDDA, and the same threshold serves it because VDDA and VDDD share one range.

## Delays

XSPICE adds about 1 ns at each bridge and at d_cosim unless told otherwise, which would eat most of the 17 ns that the MSB trial has to settle. Every delay is therefore set in the fragment.

| Element | Setting | Reason |
|---|---|---|
| adc_bridge | rise_delay = fall_delay = 10 ps | a threshold only, so the logic sees CLK and CMPIN just after they cross vddd/2; at 1 ps, the least allowed, the convert run at ss_1p08V_m40C stopped with 'timestep too small' at one CLK edge (doc/failures.md) |
| d_cosim | delay = 300 ps | one figure for clock gate plus flip-flop clock-to-Q at typical (sg13g2_dfrbp_1 is about 0.2 ns at light load) |
| dac_bridge | t_rise = t_fall = 50 ps, input_load = 1 fF | a sharp edge into the buffer, whose own output edge is then the real one |
| kit buffers | transistors | real drive and edge into the core and the pins |

The RTL also models the synchroniser's delayed PD (three kit delay cells in the routed netlist) as 1 ns, so in co-simulation a PD release within 1 ns before a rising CLK edge starts the first frame one clock later. No bench releases PD that close to an edge. With 1 ps at the adc_bridge, FIRE and DAC7 rose about 0.43 ns after CLK crossed vddd/2 at typical, and 10 ps adds 9 ps to that. CMP takes the same 300 ps through the model although it is combinational, which only matters to a tester that reads CMP right after the latch decides.

## Paths to the .vvp

The fragment gives d_cosim `sim_args=["$ROOT/build/rtl/runsar_sar.vvp"]`. Under signoff, $ROOT becomes the project root in every deck and included file. Because ngspice lowers the case of the sim_args string, signoff also links the .vvp into each run folder (as cosimN) and points sim_args at the link, so a run folder whose path has capitals still works.

Run directly, ngspice reads the path as `$root/build/rtl/runsar_sar.vvp`, relative to the run folder. A link named `$root` to the project root makes that work without editing the fragment. Note that a missing .vvp is not an error in ngspice. It only prints "Unable to open input file" and "mismatched XSPICE/co-simulator input counts", and the outputs stay low. A direct run of the smoke test looks like this:

```sh
run=/tmp/sar_io_smoke
mkdir -p $run
cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit $run/
ln -sfn $PWD "$run/\$root"
{ head -1 tests/cases/sar_io_smoke.sp
  echo ".lib cornerMOSlv.lib mos_tt"
  echo ".include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
  tail -n +2 tests/cases/sar_io_smoke.sp | sed "s|\$ROOT|$PWD|g"
} > $run/deck.sp
(cd $run && PDK=ihp-sg13g2 ngspice -b deck.sp > run.log)
grep -E '^frame|smoke_errors' $run/run.log
```

## Tests

`make rtl-test` runs tests/rtl/tb_runsar_sar.sv in Icarus. It compares every output with a cycle model at each falling clock edge, with an ideal comparator in the loop, and covers known codes, test-mode frames, a PD pulse shorter than a clock, PD in the middle of a conversion, and PD released while CLK is high and while it is low. Any unknown output after the first PD fails it.

tests/cases/sar_io_smoke.sp drives runsar_sar_io through d_cosim with an ideal comparator and SR latch. It converts 165, 60, 128, 127 and 255, checks that the first sampling instant falls on the ninth clock edge (PD is released at 100 ns), that DONE comes every 12 clocks and is high one clock in each frame, and prints smoke_errors = 0 when all holds.
