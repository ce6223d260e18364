* runsar_driver: tri-state reference drivers for both DAC sides

* One bottom plate: NAND/NOR predriver, output stage between VREF and VSS.
* The output PMOS sits in its own well on VREF, so it has no body effect and its
* gate at VDDA (up to 0.32 V above VREF) holds it firmly off.
* The NOR pulls up from VREF, so the output NMOS gets the same 1.0 V of gate
* drive as the output PMOS at every supply, and their ratio no longer moves
* with VDDA. Between trials one bit is cleared as the next is set, and a
* cleared bit's plate floats up with the top plate until its pull-down is on,
* so the predriver turns a slice off and its pull-down on faster than it
* turns the pull-up on. With the NOR's PMOS at half the output NMOS the top
* plate rose 0.20 V past VDDA at the bit-6 trial at ss, -40 C.
* The predriver scales with the output stage it drives, so every slice's gates
* move alike after the one enable edge and only the plate time constant differs.
.subckt runsar_driver_slice D EN ENB OUT VREF VDDA VSS
+ wp=0.45u wn=0.15u lup=0.13u ldn=0.13u nfp=1 nfn=1
XMpa pg D VDDA VDDA sg13_lv_pmos w={max(wp/4, 0.15u)} l=0.13u      ; NAND: on only when D and EN; a cleared bit lets go of VREF fast
XMpb pg EN VDDA VDDA sg13_lv_pmos w={max(wp/8, 0.16u)} l=0.13u     ; releases pg at DRIVE's fall only; 0.16 um floor, since bit 3's 0.1575 um is off the drawing grid
XMna pg D na VSS sg13_lv_nmos w={max(wp/4, 0.15u)} l=0.13u         ; a quarter of the output PMOS, so pg falls in about 40 ps
XMnb na EN VSS VSS sg13_lv_nmos w={max(wp/4, 0.15u)} l=0.13u
XMqa nb D VREF VREF sg13_lv_pmos w={max(1.5*wn, 0.15u)} l=0.13u    ; NOR: on only when not D and EN
XMqb ng ENB nb VREF sg13_lv_pmos w={max(1.5*wn, 0.15u)} l=0.13u    ; a cleared bit's pull-down must beat the next bit's pull-up
XMra ng D VSS VSS sg13_lv_nmos w={max(wn/4, 0.15u)} l=0.13u
XMrb ng ENB VSS VSS sg13_lv_nmos w={max(wn/4, 0.15u)} l=0.13u
XMop OUT pg VREF VREF sg13_lv_pmos w={wp} l={lup} ng={nfp}         ; sets the pull-up time constant
XMon OUT ng VSS VSS sg13_lv_nmos w={wn} l={ldn} ng={nfn}           ; sets the pull-down time constant
.ends runsar_driver_slice

.subckt runsar_driver_input D DP DN VDDA VSS wpa=0.3u wna=0.15u wp=0.3u wn=0.15u
XMap a D VDDA VDDA sg13_lv_pmos w={wpa} l=0.13u
XMan a D VSS VSS sg13_lv_nmos w={wna} l=0.13u
XMbp DP a VDDA VDDA sg13_lv_pmos w={wp} l=0.13u                      ; the P slice and the next inverter
XMbn DP a VSS VSS sg13_lv_nmos w={wn} l=0.13u
XMcp DN DP VDDA VDDA sg13_lv_pmos w={wp} l=0.13u                     ; the N slice
XMcn DN DP VSS VSS sg13_lv_nmos w={wn} l=0.13u
.ends runsar_driver_input

.subckt runsar_driver DAC7 DAC6 DAC5 DAC4 DAC3 DAC2 DAC1 DAC0 DRIVE
+ BOTP7 BOTP6 BOTP5 BOTP4 BOTP3 BOTP2 BOTP1 BOTP0 BOTPD
+ BOTN7 BOTN6 BOTN5 BOTN4 BOTN3 BOTN2 BOTN1 BOTN0 BOTND VREF VDDA VSS

* Enables
* Both enables are buffered here from DRIVE. A DRIVEB from the timing block
* followed DRIVE by 185 ps at typical and 316 ps at ss, -40 C under the
* eighteen NOR inputs, so every pull-down came on after the pull-ups and the
* plates that should hold their level floated with the top plate. Now ng
* reaches half way some 40 ps ahead of pg at typical, which errs towards the low
* side, where the top plates have 0.38 V to spare against 0.06 V on the high side.
XMea enb DRIVE VDDA VDDA sg13_lv_pmos w=6u l=0.13u
XMeb enb DRIVE VSS VSS sg13_lv_nmos w=3u l=0.13u                   ; 32 um of NOR and buffer gates
XMec en enb VDDA VDDA sg13_lv_pmos w=8u l=0.13u
XMed en enb VSS VSS sg13_lv_nmos w=4u l=0.13u                      ; 30 um of NAND gates

* Code inputs
* Each bit is buffered here, so the controller sees about 3 fF a line. With
* the slices' own inputs on the lines, the MSB's was 50 fF. Every P slice
* takes its bit after two inverters and every N slice its complement after
* three, so no cleared bit lets go later than the bit set with it.
XU7 DAC7 dac7p dacb7 VDDA VSS runsar_driver_input wpa=0.9u wna=0.6u wp=3.2u wn=2.1u
XU6 DAC6 dac6p dacb6 VDDA VSS runsar_driver_input wpa=0.6u wna=0.4u wp=1.6u wn=1.1u
XU5 DAC5 dac5p dacb5 VDDA VSS runsar_driver_input wpa=0.45u wna=0.3u wp=0.84u wn=0.56u
XU4 DAC4 dac4p dacb4 VDDA VSS runsar_driver_input wpa=0.3u wna=0.15u wp=0.45u wn=0.3u
XU3 DAC3 dac3p dacb3 VDDA VSS runsar_driver_input wpa=0.3u wna=0.15u wp=0.3u wn=0.15u
XU2 DAC2 dac2p dacb2 VDDA VSS runsar_driver_input wpa=0.3u wna=0.15u wp=0.3u wn=0.15u
XU1 DAC1 dac1p dacb1 VDDA VSS runsar_driver_input wpa=0.3u wna=0.15u wp=0.3u wn=0.15u
XU0 DAC0 dac0p dacb0 VDDA VSS runsar_driver_input wpa=0.3u wna=0.15u wp=0.3u wn=0.15u

* P side
* Every slice is sized for one time constant of its own plate, R times the
* plate's capacitance to the top plate plus its wire and junctions, about
* 120 ps at typical (the MSB about 250 ohm). When all plates share it, the top
* plate steps to its settled level at the MSB trial and overshoots nothing. A
* time constant taken against the plate in series with the rest of the array
* is not the one to match. It halves the MSB's load and barely changes the
* small bits', and a first sizing by it overshot 0.03 V at typical.
* Pull-up and pull-down are close to matched, so the comparator's kick (some
* 50 mV on both top plates when LATCH rises) returns alike through the two
* sides. The sides hold complementary codes, so near either end of the range
* one answers the kick mostly through pull-ups and the other through
* pull-downs, and the ratio of the two shifts the end transitions.
* The NMOS widths balance the end transitions' shift between typical and ss
* (pull-down too strong) and ff (too weak), about 0.2 LSB each way. With the
* NOR on VDDA no width held the ff, 1.08 V end under 0.4 LSB.
* Bits 1, 0 and the dummies are at minimum width and take longer gates to
* reach the same time constant on 1 to 2 units.
* Outputs above 3 um are split into fingers. A single-finger 23 um PMOS carried
* so much drain junction that widening it made the MSB slower.
XP7 dac7p en enb BOTP7 VREF VDDA VSS runsar_driver_slice wp=18.7u wn=6.76u nfp=7 nfn=2           ; 128 units
XP6 dac6p en enb BOTP6 VREF VDDA VSS runsar_driver_slice wp=9.4u wn=3.59u nfp=4                  ; 64 units
XP5 dac5p en enb BOTP5 VREF VDDA VSS runsar_driver_slice wp=4.7u wn=1.9u nfp=2                   ; 32 units
XP4 dac4p en enb BOTP4 VREF VDDA VSS runsar_driver_slice wp=2.4u wn=1.02u                        ; 16 units
XP3 dac3p en enb BOTP3 VREF VDDA VSS runsar_driver_slice wp=1.26u wn=0.552u                      ; 8 units
XP2 dac2p en enb BOTP2 VREF VDDA VSS runsar_driver_slice wp=0.68u wn=0.235u                      ; 4 units
XP1 dac1p en enb BOTP1 VREF VDDA VSS runsar_driver_slice wp=0.54u wn=0.18u lup=0.17u ldn=0.28u   ; 2 units
XP0 dac0p en enb BOTP0 VREF VDDA VSS runsar_driver_slice wp=0.47u wn=0.18u lup=0.24u ldn=0.43u   ; 1 unit
XPD VSS en enb BOTPD VREF VDDA VSS runsar_driver_slice wp=0.47u wn=0.18u lup=0.24u ldn=0.43u    ; 1 unit

* N side, complement code, dummy to VREF
XN7 dacb7 en enb BOTN7 VREF VDDA VSS runsar_driver_slice wp=18.7u wn=6.76u nfp=7 nfn=2
XN6 dacb6 en enb BOTN6 VREF VDDA VSS runsar_driver_slice wp=9.4u wn=3.59u nfp=4
XN5 dacb5 en enb BOTN5 VREF VDDA VSS runsar_driver_slice wp=4.7u wn=1.9u nfp=2
XN4 dacb4 en enb BOTN4 VREF VDDA VSS runsar_driver_slice wp=2.4u wn=1.02u
XN3 dacb3 en enb BOTN3 VREF VDDA VSS runsar_driver_slice wp=1.26u wn=0.552u
XN2 dacb2 en enb BOTN2 VREF VDDA VSS runsar_driver_slice wp=0.68u wn=0.235u
XN1 dacb1 en enb BOTN1 VREF VDDA VSS runsar_driver_slice wp=0.54u wn=0.18u lup=0.17u ldn=0.28u
XN0 dacb0 en enb BOTN0 VREF VDDA VSS runsar_driver_slice wp=0.47u wn=0.18u lup=0.24u ldn=0.43u
XND VDDA en enb BOTND VREF VDDA VSS runsar_driver_slice wp=0.47u wn=0.18u lup=0.24u ldn=0.43u

.ends runsar_driver
