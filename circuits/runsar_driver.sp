* runsar_driver: tri-state reference drivers for both DAC sides

* One bottom plate: NAND/NOR predriver on VDDA, output stage between VREF and VSS.
* The output PMOS sits in its own well on VREF, so it has no body effect and its
* gate at VDDA (up to 0.32 V above VREF) holds it firmly off.
.subckt runsar_driver_slice D DRIVE DRIVEB OUT VREF VDDA VSS wp=0.15u wn=0.15u
XMpa pg D VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u         ; NAND: on only when D and DRIVE
XMpb pg DRIVE VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u
XMna pg D na VSS sg13_lv_nmos w=0.3u l=0.13u
XMnb na DRIVE VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMqa nb D VDDA VDDA sg13_lv_pmos w=0.45u l=0.13u        ; NOR: on only when not D and DRIVE
XMqb ng DRIVEB nb VDDA sg13_lv_pmos w=0.45u l=0.13u
XMra ng D VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMrb ng DRIVEB VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMop OUT pg VREF VREF sg13_lv_pmos w={wp} l=0.13u       ; 3.6x the NMOS for equal resistance
XMon OUT ng VSS VSS sg13_lv_nmos w={wn} l=0.13u       ; by bit weight from the MSB to bit 5
.ends runsar_driver_slice

.subckt runsar_driver DAC7 DAC6 DAC5 DAC4 DAC3 DAC2 DAC1 DAC0 DRIVE DRIVEB
+ BOTP7 BOTP6 BOTP5 BOTP4 BOTP3 BOTP2 BOTP1 BOTP0 BOTPD
+ BOTN7 BOTN6 BOTN5 BOTN4 BOTN3 BOTN2 BOTN1 BOTN0 BOTND VREF VDDA VSS

* N-side complements
XMi7p dacb7 DAC7 VDDA VDDA sg13_lv_pmos w=0.45u l=0.13u
XMi7n dacb7 DAC7 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMi6p dacb6 DAC6 VDDA VDDA sg13_lv_pmos w=0.45u l=0.13u
XMi6n dacb6 DAC6 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMi5p dacb5 DAC5 VDDA VDDA sg13_lv_pmos w=0.45u l=0.13u
XMi5n dacb5 DAC5 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMi4p dacb4 DAC4 VDDA VDDA sg13_lv_pmos w=0.45u l=0.13u
XMi4n dacb4 DAC4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMi3p dacb3 DAC3 VDDA VDDA sg13_lv_pmos w=0.45u l=0.13u
XMi3n dacb3 DAC3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMi2p dacb2 DAC2 VDDA VDDA sg13_lv_pmos w=0.45u l=0.13u
XMi2n dacb2 DAC2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMi1p dacb1 DAC1 VDDA VDDA sg13_lv_pmos w=0.45u l=0.13u
XMi1n dacb1 DAC1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMi0p dacb0 DAC0 VDDA VDDA sg13_lv_pmos w=0.45u l=0.13u
XMi0n dacb0 DAC0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* P side
* Pull-up and pull-down are matched (about 630 ohm for the MSB at typical).
* The comparator's tail kicks both top plates by some 80 mV when it fires,
* and that charge returns through these stages. With unequal up and down
* resistance the two sides, which hold complementary codes, answered the
* kick differently and the last decision leaked into the next one.
* Bits 4 to 0 and the dummies are stiffer than their weight asks for. At
* minimum width their pull-ups still bounced 10 mV more than the pull-downs
* during the kick, which put 1.3 to 2 mV on the top plates against the MSB
* trial. 0.3/0.9 um holds that under 0.2 mV at the decision at every corner.
XP7 DAC7 DRIVE DRIVEB BOTP7 VREF VDDA VSS runsar_driver_slice wp=4u wn=1.1u
XP6 DAC6 DRIVE DRIVEB BOTP6 VREF VDDA VSS runsar_driver_slice wp=2u wn=0.55u
XP5 DAC5 DRIVE DRIVEB BOTP5 VREF VDDA VSS runsar_driver_slice wp=1u wn=0.28u
XP4 DAC4 DRIVE DRIVEB BOTP4 VREF VDDA VSS runsar_driver_slice wp=0.9u wn=0.3u
XP3 DAC3 DRIVE DRIVEB BOTP3 VREF VDDA VSS runsar_driver_slice wp=0.9u wn=0.3u
XP2 DAC2 DRIVE DRIVEB BOTP2 VREF VDDA VSS runsar_driver_slice wp=0.9u wn=0.3u
XP1 DAC1 DRIVE DRIVEB BOTP1 VREF VDDA VSS runsar_driver_slice wp=0.9u wn=0.3u
XP0 DAC0 DRIVE DRIVEB BOTP0 VREF VDDA VSS runsar_driver_slice wp=0.9u wn=0.3u
XPD VSS DRIVE DRIVEB BOTPD VREF VDDA VSS runsar_driver_slice wp=0.9u wn=0.3u

* N side, complement code, dummy to VREF
XN7 dacb7 DRIVE DRIVEB BOTN7 VREF VDDA VSS runsar_driver_slice wp=4u wn=1.1u
XN6 dacb6 DRIVE DRIVEB BOTN6 VREF VDDA VSS runsar_driver_slice wp=2u wn=0.55u
XN5 dacb5 DRIVE DRIVEB BOTN5 VREF VDDA VSS runsar_driver_slice wp=1u wn=0.28u
XN4 dacb4 DRIVE DRIVEB BOTN4 VREF VDDA VSS runsar_driver_slice wp=0.9u wn=0.3u
XN3 dacb3 DRIVE DRIVEB BOTN3 VREF VDDA VSS runsar_driver_slice wp=0.9u wn=0.3u
XN2 dacb2 DRIVE DRIVEB BOTN2 VREF VDDA VSS runsar_driver_slice wp=0.9u wn=0.3u
XN1 dacb1 DRIVE DRIVEB BOTN1 VREF VDDA VSS runsar_driver_slice wp=0.9u wn=0.3u
XN0 dacb0 DRIVE DRIVEB BOTN0 VREF VDDA VSS runsar_driver_slice wp=0.9u wn=0.3u
XND VDDA DRIVE DRIVEB BOTND VREF VDDA VSS runsar_driver_slice wp=0.9u wn=0.3u

.ends runsar_driver
