* runsar_sampler: bottom-plate and top-plate transmission gates

* One CMOS transmission gate. L stays minimum, since on-resistance sets the
* tracking time constant and its spread over the input range.
.subckt runsar_sampler_tg A B ON ONB VDDA VSS wn=0.15u wp=0.15u
XMn A ON B VSS sg13_lv_nmos w={wn} l=0.13u
XMp A ONB B VDDA sg13_lv_pmos w={wp} l=0.13u
.ends runsar_sampler_tg

.subckt runsar_sampler VINP VINN VCM TOPP TOPN
+ BOTP7 BOTP6 BOTP5 BOTP4 BOTP3 BOTP2 BOTP1 BOTP0 BOTPD
+ BOTN7 BOTN6 BOTN5 BOTN4 BOTN3 BOTN2 BOTN1 BOTN0 BOTND
+ TOP TOPB TRACK TRACKB VDDA VSS

* Top plates to VCM
* Opened first, so they set the sampling instant. The PMOS carries VCM at
* ss, 1.08 V, -40 C, where the NMOS has only 0.3 V of gate drive.
XTP VCM TOPP TOP TOPB VDDA VSS runsar_sampler_tg wn=1u wp=2u
XTN VCM TOPN TOP TOPB VDDA VSS runsar_sampler_tg wn=1u wp=2u

* P bottom plates to VINP
* The MSB gate is 3u/6u: its resistance varies 0.7 to 2.2 kohm over 0 to 1 V at
* typical, under 0.8 ns spread on 0.46 pF. Smaller bits scale by weight down to
* the minimum width.
XBP7 VINP BOTP7 TRACK TRACKB VDDA VSS runsar_sampler_tg wn=3u wp=6u
XBP6 VINP BOTP6 TRACK TRACKB VDDA VSS runsar_sampler_tg wn=1.5u wp=3u
XBP5 VINP BOTP5 TRACK TRACKB VDDA VSS runsar_sampler_tg wn=0.75u wp=1.5u
XBP4 VINP BOTP4 TRACK TRACKB VDDA VSS runsar_sampler_tg wn=0.38u wp=0.75u
XBP3 VINP BOTP3 TRACK TRACKB VDDA VSS runsar_sampler_tg wn=0.19u wp=0.38u
XBP2 VINP BOTP2 TRACK TRACKB VDDA VSS runsar_sampler_tg wn=0.15u wp=0.19u
XBP1 VINP BOTP1 TRACK TRACKB VDDA VSS runsar_sampler_tg wn=0.15u wp=0.15u
XBP0 VINP BOTP0 TRACK TRACKB VDDA VSS runsar_sampler_tg wn=0.15u wp=0.15u
XBPD VINP BOTPD TRACK TRACKB VDDA VSS runsar_sampler_tg wn=0.15u wp=0.15u

* N bottom plates to VINN
XBN7 VINN BOTN7 TRACK TRACKB VDDA VSS runsar_sampler_tg wn=3u wp=6u
XBN6 VINN BOTN6 TRACK TRACKB VDDA VSS runsar_sampler_tg wn=1.5u wp=3u
XBN5 VINN BOTN5 TRACK TRACKB VDDA VSS runsar_sampler_tg wn=0.75u wp=1.5u
XBN4 VINN BOTN4 TRACK TRACKB VDDA VSS runsar_sampler_tg wn=0.38u wp=0.75u
XBN3 VINN BOTN3 TRACK TRACKB VDDA VSS runsar_sampler_tg wn=0.19u wp=0.38u
XBN2 VINN BOTN2 TRACK TRACKB VDDA VSS runsar_sampler_tg wn=0.15u wp=0.19u
XBN1 VINN BOTN1 TRACK TRACKB VDDA VSS runsar_sampler_tg wn=0.15u wp=0.15u
XBN0 VINN BOTN0 TRACK TRACKB VDDA VSS runsar_sampler_tg wn=0.15u wp=0.15u
XBND VINN BOTND TRACK TRACKB VDDA VSS runsar_sampler_tg wn=0.15u wp=0.15u

.ends runsar_sampler
