* runsar_sampler: bottom-plate transmission gates and top-plate switches

* One CMOS transmission gate. L stays minimum, since on-resistance sets the
* tracking time constant and its spread over the input range. The bottom-plate
* gates take their NMOS gate from the side's bootstrap.
.subckt runsar_sampler_tg A B ON ONB VDDA VSS wn=0.15u wp=0.15u
XMn A ON B VSS sg13_lv_nmos w={wn} l=0.13u
XMp A ONB B VDDA sg13_lv_pmos w={wp} l=0.13u
.ends runsar_sampler_tg

.subckt runsar_sampler VINP VINN VCM TOPP TOPN
+ BOTP7 BOTP6 BOTP5 BOTP4 BOTP3 BOTP2 BOTP1 BOTP0 BOTPD
+ BOTN7 BOTN6 BOTN5 BOTN4 BOTN3 BOTN2 BOTN1 BOTN0 BOTND
+ GT PDA GBP GBN TRACKB VDDA VSS

* Top plates to VCM
* Opened first, so they set the sampling instant. Each is a lone NMOS on the
* third bootstrap's gate, because a PMOS with its gate and well at VDDA
* conducts from a top plate that a trial lifts above VDDA.
XTP VCM GT TOPP VSS sg13_lv_nmos w=2u l=0.13u                 ; 0.92 V of gate drive at ff, 1.08 V, 85 C, and with 10 fF of wire within the bootstrap's 20 fF
XTN VCM GT TOPN VSS sg13_lv_nmos w=2u l=0.13u

* Top-plate clamps for power-down
* The bootstrap cannot hold its gate up through a long power-down, so it
* rests off there, and these hold the plates at VSS against the input's
* coupling. A clamp to VCM has only VDDA - VCM of gate drive, and with one
* the hold bench found no operating point at ss, 1.08 V, -40 C. Tracking
* restores VCM after release.
* Each clamp is two long devices in series, because a single 0.15u/0.5u one
* leaked 0.07 LSB from the high plate over a search at ff, 85 C.
XCP1 TOPP PDA cp VSS sg13_lv_nmos w=0.15u l=1u
XCP2 cp PDA VSS VSS sg13_lv_nmos w=0.15u l=1u
XCN1 TOPN PDA cn VSS sg13_lv_nmos w=0.15u l=1u
XCN2 cn PDA VSS VSS sg13_lv_nmos w=0.15u l=1u

* P bottom plates to VINP
* The NMOS halves sit on the bootstrap's gate, about 0.95 V above the input at
* ss, 1.08 V, -40 C, so their width sets the spread of each plate's delay over
* 0 to 1 V there: 0.65 ns at 1u for the MSB against the 1 ns allowed, 0.91 ns at
* 0.75u. They are no wider, because their gates load the bootstrap. The PMOS
* halves carry the plates toward the input before the boost (6u for the MSB).
* Smaller bits scale by weight down to the minimum width.
XBP7 VINP BOTP7 GBP TRACKB VDDA VSS runsar_sampler_tg wn=1u wp=6u
XBP6 VINP BOTP6 GBP TRACKB VDDA VSS runsar_sampler_tg wn=0.5u wp=3u
XBP5 VINP BOTP5 GBP TRACKB VDDA VSS runsar_sampler_tg wn=0.25u wp=1.5u
XBP4 VINP BOTP4 GBP TRACKB VDDA VSS runsar_sampler_tg wn=0.15u wp=0.75u
XBP3 VINP BOTP3 GBP TRACKB VDDA VSS runsar_sampler_tg wn=0.15u wp=0.38u
XBP2 VINP BOTP2 GBP TRACKB VDDA VSS runsar_sampler_tg wn=0.15u wp=0.19u
XBP1 VINP BOTP1 GBP TRACKB VDDA VSS runsar_sampler_tg wn=0.15u wp=0.15u
XBP0 VINP BOTP0 GBP TRACKB VDDA VSS runsar_sampler_tg wn=0.15u wp=0.15u
XBPD VINP BOTPD GBP TRACKB VDDA VSS runsar_sampler_tg wn=0.15u wp=0.15u

* N bottom plates to VINN
XBN7 VINN BOTN7 GBN TRACKB VDDA VSS runsar_sampler_tg wn=1u wp=6u
XBN6 VINN BOTN6 GBN TRACKB VDDA VSS runsar_sampler_tg wn=0.5u wp=3u
XBN5 VINN BOTN5 GBN TRACKB VDDA VSS runsar_sampler_tg wn=0.25u wp=1.5u
XBN4 VINN BOTN4 GBN TRACKB VDDA VSS runsar_sampler_tg wn=0.15u wp=0.75u
XBN3 VINN BOTN3 GBN TRACKB VDDA VSS runsar_sampler_tg wn=0.15u wp=0.38u
XBN2 VINN BOTN2 GBN TRACKB VDDA VSS runsar_sampler_tg wn=0.15u wp=0.19u
XBN1 VINN BOTN1 GBN TRACKB VDDA VSS runsar_sampler_tg wn=0.15u wp=0.15u
XBN0 VINN BOTN0 GBN TRACKB VDDA VSS runsar_sampler_tg wn=0.15u wp=0.15u
XBND VINN BOTND GBN TRACKB VDDA VSS runsar_sampler_tg wn=0.15u wp=0.15u

.ends runsar_sampler
