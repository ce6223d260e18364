# Reference drivers

runsar_driver (circuits/runsar_driver.sp) switches each of the eighteen bottom plates between VREF and VSS. Every plate has its own slice, an output inverter whose PMOS sits in a well on VREF, driven by a NAND (pull-up) and a NOR (pull-down) from the plate's code bit and the enables. While DRIVE is low both output devices are off and the plate floats, so the sampler can track. The code buffers give every P slice its bit after two inverters and every N slice the complement after three, and the enable buffers make en and enb from DRIVE. The sizes and the reasons for them are in the netlist.

## Ports

| Port | Direction | Function |
|---|---|---|
| DAC7 … DAC0 | in | code from the controller, VDDA levels |
| DRIVE | in | high to drive the plates, low to let them float |
| BOTP7 … BOTP0, BOTPD | out | P-side bottom plates, BOTPk follows DACk, BOTPD is held at VSS |
| BOTN7 … BOTN0, BOTND | out | N-side bottom plates, BOTNk follows the complement of DACk, BOTND is held at VREF |
| VREF | supply | 1.0 V, output stages and NOR predrivers |
| VDDA | supply | NAND predrivers and buffers |
| VSS | ground | |

## Layout

The cell is drawn by layout/runsar_driver.py, which places the kit's sg13_lv_nmos, sg13_lv_pmos, ptap1 and ntap1 PCells one at a time and draws its own wires on Metal1 to Metal3. `make layout` writes build/layout/runsar_driver.gds, 155.88 µm × 52.96 µm (8255 µm²). The origin is the middle of the top edge, which faces the sampler row.

![runsar_driver](runsar_driver_layout.png)

The slices stand in eighteen columns of 8 µm at the array's plate pitch. Slice k (0 for the dummy, 1 for bit 0 up to 8 for bit 7) is centred at x = −(4 + 8k) µm for BOTP and +(4 + 8k) µm for BOTN, so bit 7 sits at ±68 µm and the dummies at ±4 µm. Each column holds four device rows, from the top: the VREF PMOS (output pull-up and the NOR's two PMOS) in one n-well along the row, the slice's NMOS, the VDDA PMOS (the NAND's two PMOS and the buffers' PMOS) in a second n-well, and the buffers' NMOS. Every device keeps the same offset from its column centre in every column, only its size changes. A row brings its gates to the channel on one side and its diffusion strips to the channel on the other. Each net has its own Metal2 track in a channel, and Metal3 risers at fixed offsets join a net's tracks across channels.

| Band, top to bottom | Contents |
|---|---|
| VREF | ntap1 strip with a Metal2 strap, ties the VREF well |
| channel 0 | output, nb and ng strips of the VREF row |
| VREF row | output PMOS (centred), NOR PMOS on either side |
| channel 1 | gates of both slice rows, and en and enb along the row |
| slice NMOS | output NMOS (centred), NAND and NOR NMOS on either side |
| channel 2 | output, pg, na and ng strips of the NMOS row |
| VSS, VDDA | ptap1 and ntap1 strips with Metal2 straps |
| channel 3 | pg and the buffers' PMOS drains |
| VDDA row | NAND PMOS, buffer and enable PMOS |
| channel 4 | en, the eight code lines that cross to the N side, and the buffers' inputs |
| buffer row | buffer and enable NMOS, under their PMOS |
| channel 5, VSS | the buffers' NMOS drains, and a second ptap1 strip |

Each output leaves its slice on a Metal3 strap at the column centre and reaches the top edge, where it is labelled with its port name. The code inputs and DRIVE leave on Metal3 at the bottom edge, DACk at x = −(13.8 + 8k) µm and DRIVE at −5.8 µm. The two VSS strips are joined by Metal3 at both ends of the row. The dummies' data inputs are tied in their own columns, BOTPD's to the VSS strip and BOTND's to the VDDA strip. The enable buffers stand in the dummy columns, enb's at −6 µm and en's at +6 µm.

The P and N slices of one bit are mirror images about x = 0, so their output, pg and ng nets carry the same wire. On the extracted netlist the two sides' nets of every bit agree within 0.01 fF, from 2.76 fF on the bit-0 output to 6.81 fF on the MSB's. The dummies' columns also hold the two different enable buffers, and their nets agree within 0.03 fF. The code lines do not match. The P slice's bit (dacNp) also crosses the row to the inverter of the N column, which makes the complement, so it carries 14.5 fF (bit 0) to 31.1 fF (bit 7), while each complement carries about 9 fF. The N slices follow one inverter later anyway. The crossing lines run at twice the track pitch, which halved them (bit 7 had 67 fF at the single pitch).

Two wires were moved to keep each output off its own gates. The output devices' gates are tapped 0.7 µm beside the output's riser, and the pg and ng risers run 2 µm away from it. With the taps under the riser and the risers 0.6 µm off, the bit-0 plate coupled 3.4 fF into its own gates, against 0.8 fF now.

Note two devices that the kit's PCell does not draw as written. The NOR NMOS of bit 4 (0.255 µm) and the output NMOS of bit 2 (0.235 µm) are narrower than 0.3 µm and off the 10 nm grid, where the PCell leaves out its contacts. The script adds them on the PCell's contact pads. The NAND's EN-gated PMOS was wp/8 = 0.1575 µm for bit 3, off the 5 nm manufacturing grid, so the netlist now gives that device a floor of 0.16 µm in place of 0.15 µm, and the drawing follows it (Design failures, section "Driver PMOS off the 5 nm grid").

Each well is tied by its own strip. The VREF and VDDA wells are 11.4 µm apart, well beyond the kit's 1.8 µm between wells on different nets. Every NMOS lies within 7 µm of a ptap1 strip, and layout/kit_rules.py counts 0 for LU.b and the wide-metal spacing rules.

## Results

signoff/driver.toml signs the cell off alone: the kit's DRC deck, LVS against circuits/runsar_driver.sp, and the settling bench on the extracted netlist (capacitance only) at the four sign-off corners. The bench (benches/driver_settle.sp) holds DRIVE high, steps the code from 0x00 to 0xFF and back through 50 Ω sources with 50 ps edges, and loads each output with one cap_cmim of its plate's area on a top plate held at 0.7 V. Its post (runsar/driver_settle.py) takes each plate's settling time from the code's 50 % point until the plate stays within 1 mV of its final level, over both steps.

The row driver_settle holds the worst plate under 10 ns. The code changes at a rising CLK edge and the comparator fires at the falling one, 20.8 ns later, so the plates get half of that window. The row driver_levels holds every settled plate within 10 mV of the rail that its code selects (a P plate on VREF for a 1, an N plate on VREF for a 0, the P dummy on VSS and the N dummy on VREF). The settled plates are within 43 µV of their rails at every corner (`signoff run signoff/driver.toml` in the CI run pinned to two cores on commit eb4653b).

| Figure | tt, 1.20 V, 27 °C | ss, 1.08 V, −40 °C | ss, 1.08 V, 85 °C | ff, 1.32 V, 85 °C |
|---|---|---|---|---|
| worst plate settling to 1 mV, extracted (ns) | 1.78 | 2.59 | 2.68 | 1.43 |
| BOTP7 settling, extracted (ns) | 0.84 | 1.12 | 1.17 | 0.69 |
| BOTN7 settling, extracted (ns) | 0.90 | 1.22 | 1.27 | 0.73 |
| slowest over fastest 10-90 % time, extracted | 1.59 | 1.66 | 1.62 | 1.55 |
| worst plate settling to 1 mV, schematic (ns) | 0.86 | 1.14 | 1.19 | 0.70 |

The extracted figures are from `signoff run -j 2 signoff/driver.toml` on commit 359ddc5, which failed LVS on the bit-3 PMOS above and passed DRC, extraction and the row. With the 0.16 µm floor the same run ends SIGNOFF PASS with the same settling figures to 0.001 ns. The schematic figures are from `signoff sim signoff/driver.toml driver_settle --schematic` on the same commit. On the schematic the MSB is the slowest plate. Once drawn, the slowest are the pull-downs of bits 2 to 0 (1.6 to 1.8 ns at typical), because each small slice's ng carries about 6.6 fF of wire behind the NOR's two 0.27 µm PMOS in series. A run of the bench takes 13 to 17 s of ngspice analysis time per corner.

## Planted fault

tests/faults/driver_bit6_uncomplemented.patch gives the N bit-6 slice the P code (dac6p in place of dacb6) in the netlist and in the layout alike, so LVS still matches. Bit 6 then moves both top plates alike and drops out of the differential DAC. signoff/driver.toml holds it as its [[fault]] on driver_levels, which it fails at every corner with BOTN6 1 V from its rail (36 s for the four runs in the same sign-off run). It was held by the whole core's conversion_typical row before the drivers were drawn, where it cost a whole-core convert run of some 900 s of CPU.
