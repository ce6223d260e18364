runsar sampler_tau: bottom-plate tracking delay against input, sampler and bootstraps alone

* Timing
* Phases one delay apart, about the timing block's spacing at typical. The
* ramp starts once the boost has settled on the first input.
.param vcm=0.70
.param step=1n start=5n ramp=30n slope_time=200n

* Supplies, 1 ohm each
VDDA vdda_source 0 {vdd}
RDDA vdda_source vdda 1
VCM vcm_source 0 {vcm}
RCM vcm_source vcm 1

* Differential input, 1 kohm a side
* VINP rises from 0 to 1 V at 5 mV/ns, near the steepest slope of a
* full-scale 1 MHz sine, and VINN falls from 1 V to 0 beside it.
VINP vinp_source 0 pwl(0 0 {ramp} 0 {ramp+slope_time} 1)
VINN vinn_source 0 pwl(0 1 {ramp} 1 {ramp+slope_time} 0)
RINP vinp_source vinp 1k
RINN vinn_source vinn 1k

* Phases, 50 ohm and 1 ns edges
* From hold into tracking in the timing block's order: the top plates' boost
* and its lift, then TRACKB with the bottom plates' boost, then their lift.
* The clamps stay off.
VTOP top_source 0 pwl(0 0 {start} 0 {start+1n} {vdd})
RTOP top_source top 50
VTOPB topb_source 0 pwl(0 {vdd} {start} {vdd} {start+1n} 0)
RTOPB topb_source topb 50
VTOPLIFTB topliftb_source 0 pwl(0 {vdd} {start+step} {vdd} {start+step+1n} 0)
RTOPLIFTB topliftb_source topliftb 50
VTRACKB trackb_source 0 pwl(0 {vdd} {start+2*step} {vdd} {start+2*step+1n} 0)
RTRACKB trackb_source trackb 50
VBOOST boost_source 0 pwl(0 0 {start+2*step} 0 {start+2*step+1n} {vdd})
RBOOST boost_source boost 50
VBOOSTB boostb_source 0 pwl(0 {vdd} {start+2*step} {vdd} {start+2*step+1n} 0)
RBOOSTB boostb_source boostb 50
VLIFTB liftb_source 0 pwl(0 {vdd} {start+3*step} {vdd} {start+3*step+1n} 0)
RLIFTB liftb_source liftb 50
VPDA pda_source 0 0
RPDA pda_source pda 50

* Sampler and its three bootstraps
XSMP vinp vinn vcm topp topn
+ botp7 botp6 botp5 botp4 botp3 botp2 botp1 botp0 botpd
+ botn7 botn6 botn5 botn4 botn3 botn2 botn1 botn0 botnd
+ gt pda gbp gbn trackb vdda 0 runsar_sampler
XBSP vinp gbp boost boostb liftb vdda 0 runsar_bootstrap
XBSN vinn gbn boost boostb liftb vdda 0 runsar_bootstrap
XBST vcm gt top topb topliftb vdda 0 runsar_bootstrap

* Array plates
* One cap_cmim a plate, of the bit's whole area in 1.5 um units
XCp7 topp botp7 cap_cmim w=16.971u l=16.971u
XCp6 topp botp6 cap_cmim w=12.000u l=12.000u
XCp5 topp botp5 cap_cmim w=8.485u l=8.485u
XCp4 topp botp4 cap_cmim w=6.000u l=6.000u
XCp3 topp botp3 cap_cmim w=4.243u l=4.243u
XCp2 topp botp2 cap_cmim w=3.000u l=3.000u
XCp1 topp botp1 cap_cmim w=2.121u l=2.121u
XCp0 topp botp0 cap_cmim w=1.500u l=1.500u
XCpd topp botpd cap_cmim w=1.500u l=1.500u
XCn7 topn botn7 cap_cmim w=16.971u l=16.971u
XCn6 topn botn6 cap_cmim w=12.000u l=12.000u
XCn5 topn botn5 cap_cmim w=8.485u l=8.485u
XCn4 topn botn4 cap_cmim w=6.000u l=6.000u
XCn3 topn botn3 cap_cmim w=4.243u l=4.243u
XCn2 topn botn2 cap_cmim w=3.000u l=3.000u
XCn1 topn botn1 cap_cmim w=2.121u l=2.121u
XCn0 topn botn0 cap_cmim w=1.500u l=1.500u
XCnd topn botnd cap_cmim w=1.500u l=1.500u

* Drawn plates to VSS
* The array's extraction at typical gives each plate this much to VSS beside
* its MIM. Its coupling to the other plates of its side needs no load here,
* since every plate of a side tracks the same input.
XWpd botpd 0 cparasitic c=4.6f
XWp0 botp0 0 cparasitic c=3.7f
XWp1 botp1 0 cparasitic c=8.0f
XWp2 botp2 0 cparasitic c=10.8f
XWp3 botp3 0 cparasitic c=21.2f
XWp4 botp4 0 cparasitic c=32.1f
XWp5 botp5 0 cparasitic c=67.1f
XWp6 botp6 0 cparasitic c=106.2f
XWp7 botp7 0 cparasitic c=224.1f
XWnd botnd 0 cparasitic c=4.6f
XWn0 botn0 0 cparasitic c=3.7f
XWn1 botn1 0 cparasitic c=8.0f
XWn2 botn2 0 cparasitic c=10.8f
XWn3 botn3 0 cparasitic c=21.2f
XWn4 botn4 0 cparasitic c=32.1f
XWn5 botn5 0 cparasitic c=67.1f
XWn6 botn6 0 cparasitic c=106.2f
XWn7 botn7 0 cparasitic c=224.1f

* Plates where tracking left them
* Every plate floats while held, so the operating point would have no
* solution for them at the slow, cold corner.
.ic v(topp)={vcm} v(topn)={vcm}
.ic v(botp7)=0 v(botp6)=0 v(botp5)=0 v(botp4)=0 v(botp3)=0 v(botp2)=0 v(botp1)=0 v(botp0)=0 v(botpd)=0
.ic v(botn7)=1 v(botn6)=1 v(botn5)=1 v(botn4)=1 v(botn3)=1 v(botn2)=1 v(botn1)=1 v(botn0)=1 v(botnd)=1

* Delay behind the source
* Each plate's crossing of five input levels, P on the rising ramp and N on
* the falling one
.meas tran tp7_0 trig v(vinp_source) val=0.05 rise=1 td={ramp} targ v(botp7) val=0.05 rise=1 td={ramp}
.meas tran tp7_1 trig v(vinp_source) val=0.25 rise=1 td={ramp} targ v(botp7) val=0.25 rise=1 td={ramp}
.meas tran tp7_2 trig v(vinp_source) val=0.5 rise=1 td={ramp} targ v(botp7) val=0.5 rise=1 td={ramp}
.meas tran tp7_3 trig v(vinp_source) val=0.75 rise=1 td={ramp} targ v(botp7) val=0.75 rise=1 td={ramp}
.meas tran tp7_4 trig v(vinp_source) val=0.95 rise=1 td={ramp} targ v(botp7) val=0.95 rise=1 td={ramp}
.meas tran tp6_0 trig v(vinp_source) val=0.05 rise=1 td={ramp} targ v(botp6) val=0.05 rise=1 td={ramp}
.meas tran tp6_1 trig v(vinp_source) val=0.25 rise=1 td={ramp} targ v(botp6) val=0.25 rise=1 td={ramp}
.meas tran tp6_2 trig v(vinp_source) val=0.5 rise=1 td={ramp} targ v(botp6) val=0.5 rise=1 td={ramp}
.meas tran tp6_3 trig v(vinp_source) val=0.75 rise=1 td={ramp} targ v(botp6) val=0.75 rise=1 td={ramp}
.meas tran tp6_4 trig v(vinp_source) val=0.95 rise=1 td={ramp} targ v(botp6) val=0.95 rise=1 td={ramp}
.meas tran tp5_0 trig v(vinp_source) val=0.05 rise=1 td={ramp} targ v(botp5) val=0.05 rise=1 td={ramp}
.meas tran tp5_1 trig v(vinp_source) val=0.25 rise=1 td={ramp} targ v(botp5) val=0.25 rise=1 td={ramp}
.meas tran tp5_2 trig v(vinp_source) val=0.5 rise=1 td={ramp} targ v(botp5) val=0.5 rise=1 td={ramp}
.meas tran tp5_3 trig v(vinp_source) val=0.75 rise=1 td={ramp} targ v(botp5) val=0.75 rise=1 td={ramp}
.meas tran tp5_4 trig v(vinp_source) val=0.95 rise=1 td={ramp} targ v(botp5) val=0.95 rise=1 td={ramp}
.meas tran tp4_0 trig v(vinp_source) val=0.05 rise=1 td={ramp} targ v(botp4) val=0.05 rise=1 td={ramp}
.meas tran tp4_1 trig v(vinp_source) val=0.25 rise=1 td={ramp} targ v(botp4) val=0.25 rise=1 td={ramp}
.meas tran tp4_2 trig v(vinp_source) val=0.5 rise=1 td={ramp} targ v(botp4) val=0.5 rise=1 td={ramp}
.meas tran tp4_3 trig v(vinp_source) val=0.75 rise=1 td={ramp} targ v(botp4) val=0.75 rise=1 td={ramp}
.meas tran tp4_4 trig v(vinp_source) val=0.95 rise=1 td={ramp} targ v(botp4) val=0.95 rise=1 td={ramp}
.meas tran tp3_0 trig v(vinp_source) val=0.05 rise=1 td={ramp} targ v(botp3) val=0.05 rise=1 td={ramp}
.meas tran tp3_1 trig v(vinp_source) val=0.25 rise=1 td={ramp} targ v(botp3) val=0.25 rise=1 td={ramp}
.meas tran tp3_2 trig v(vinp_source) val=0.5 rise=1 td={ramp} targ v(botp3) val=0.5 rise=1 td={ramp}
.meas tran tp3_3 trig v(vinp_source) val=0.75 rise=1 td={ramp} targ v(botp3) val=0.75 rise=1 td={ramp}
.meas tran tp3_4 trig v(vinp_source) val=0.95 rise=1 td={ramp} targ v(botp3) val=0.95 rise=1 td={ramp}
.meas tran tp2_0 trig v(vinp_source) val=0.05 rise=1 td={ramp} targ v(botp2) val=0.05 rise=1 td={ramp}
.meas tran tp2_1 trig v(vinp_source) val=0.25 rise=1 td={ramp} targ v(botp2) val=0.25 rise=1 td={ramp}
.meas tran tp2_2 trig v(vinp_source) val=0.5 rise=1 td={ramp} targ v(botp2) val=0.5 rise=1 td={ramp}
.meas tran tp2_3 trig v(vinp_source) val=0.75 rise=1 td={ramp} targ v(botp2) val=0.75 rise=1 td={ramp}
.meas tran tp2_4 trig v(vinp_source) val=0.95 rise=1 td={ramp} targ v(botp2) val=0.95 rise=1 td={ramp}
.meas tran tp1_0 trig v(vinp_source) val=0.05 rise=1 td={ramp} targ v(botp1) val=0.05 rise=1 td={ramp}
.meas tran tp1_1 trig v(vinp_source) val=0.25 rise=1 td={ramp} targ v(botp1) val=0.25 rise=1 td={ramp}
.meas tran tp1_2 trig v(vinp_source) val=0.5 rise=1 td={ramp} targ v(botp1) val=0.5 rise=1 td={ramp}
.meas tran tp1_3 trig v(vinp_source) val=0.75 rise=1 td={ramp} targ v(botp1) val=0.75 rise=1 td={ramp}
.meas tran tp1_4 trig v(vinp_source) val=0.95 rise=1 td={ramp} targ v(botp1) val=0.95 rise=1 td={ramp}
.meas tran tp0_0 trig v(vinp_source) val=0.05 rise=1 td={ramp} targ v(botp0) val=0.05 rise=1 td={ramp}
.meas tran tp0_1 trig v(vinp_source) val=0.25 rise=1 td={ramp} targ v(botp0) val=0.25 rise=1 td={ramp}
.meas tran tp0_2 trig v(vinp_source) val=0.5 rise=1 td={ramp} targ v(botp0) val=0.5 rise=1 td={ramp}
.meas tran tp0_3 trig v(vinp_source) val=0.75 rise=1 td={ramp} targ v(botp0) val=0.75 rise=1 td={ramp}
.meas tran tp0_4 trig v(vinp_source) val=0.95 rise=1 td={ramp} targ v(botp0) val=0.95 rise=1 td={ramp}
.meas tran tpd_0 trig v(vinp_source) val=0.05 rise=1 td={ramp} targ v(botpd) val=0.05 rise=1 td={ramp}
.meas tran tpd_1 trig v(vinp_source) val=0.25 rise=1 td={ramp} targ v(botpd) val=0.25 rise=1 td={ramp}
.meas tran tpd_2 trig v(vinp_source) val=0.5 rise=1 td={ramp} targ v(botpd) val=0.5 rise=1 td={ramp}
.meas tran tpd_3 trig v(vinp_source) val=0.75 rise=1 td={ramp} targ v(botpd) val=0.75 rise=1 td={ramp}
.meas tran tpd_4 trig v(vinp_source) val=0.95 rise=1 td={ramp} targ v(botpd) val=0.95 rise=1 td={ramp}
.meas tran tn7_0 trig v(vinn_source) val=0.05 fall=1 td={ramp} targ v(botn7) val=0.05 fall=1 td={ramp}
.meas tran tn7_1 trig v(vinn_source) val=0.25 fall=1 td={ramp} targ v(botn7) val=0.25 fall=1 td={ramp}
.meas tran tn7_2 trig v(vinn_source) val=0.5 fall=1 td={ramp} targ v(botn7) val=0.5 fall=1 td={ramp}
.meas tran tn7_3 trig v(vinn_source) val=0.75 fall=1 td={ramp} targ v(botn7) val=0.75 fall=1 td={ramp}
.meas tran tn7_4 trig v(vinn_source) val=0.95 fall=1 td={ramp} targ v(botn7) val=0.95 fall=1 td={ramp}
.meas tran tn6_0 trig v(vinn_source) val=0.05 fall=1 td={ramp} targ v(botn6) val=0.05 fall=1 td={ramp}
.meas tran tn6_1 trig v(vinn_source) val=0.25 fall=1 td={ramp} targ v(botn6) val=0.25 fall=1 td={ramp}
.meas tran tn6_2 trig v(vinn_source) val=0.5 fall=1 td={ramp} targ v(botn6) val=0.5 fall=1 td={ramp}
.meas tran tn6_3 trig v(vinn_source) val=0.75 fall=1 td={ramp} targ v(botn6) val=0.75 fall=1 td={ramp}
.meas tran tn6_4 trig v(vinn_source) val=0.95 fall=1 td={ramp} targ v(botn6) val=0.95 fall=1 td={ramp}
.meas tran tn5_0 trig v(vinn_source) val=0.05 fall=1 td={ramp} targ v(botn5) val=0.05 fall=1 td={ramp}
.meas tran tn5_1 trig v(vinn_source) val=0.25 fall=1 td={ramp} targ v(botn5) val=0.25 fall=1 td={ramp}
.meas tran tn5_2 trig v(vinn_source) val=0.5 fall=1 td={ramp} targ v(botn5) val=0.5 fall=1 td={ramp}
.meas tran tn5_3 trig v(vinn_source) val=0.75 fall=1 td={ramp} targ v(botn5) val=0.75 fall=1 td={ramp}
.meas tran tn5_4 trig v(vinn_source) val=0.95 fall=1 td={ramp} targ v(botn5) val=0.95 fall=1 td={ramp}
.meas tran tn4_0 trig v(vinn_source) val=0.05 fall=1 td={ramp} targ v(botn4) val=0.05 fall=1 td={ramp}
.meas tran tn4_1 trig v(vinn_source) val=0.25 fall=1 td={ramp} targ v(botn4) val=0.25 fall=1 td={ramp}
.meas tran tn4_2 trig v(vinn_source) val=0.5 fall=1 td={ramp} targ v(botn4) val=0.5 fall=1 td={ramp}
.meas tran tn4_3 trig v(vinn_source) val=0.75 fall=1 td={ramp} targ v(botn4) val=0.75 fall=1 td={ramp}
.meas tran tn4_4 trig v(vinn_source) val=0.95 fall=1 td={ramp} targ v(botn4) val=0.95 fall=1 td={ramp}
.meas tran tn3_0 trig v(vinn_source) val=0.05 fall=1 td={ramp} targ v(botn3) val=0.05 fall=1 td={ramp}
.meas tran tn3_1 trig v(vinn_source) val=0.25 fall=1 td={ramp} targ v(botn3) val=0.25 fall=1 td={ramp}
.meas tran tn3_2 trig v(vinn_source) val=0.5 fall=1 td={ramp} targ v(botn3) val=0.5 fall=1 td={ramp}
.meas tran tn3_3 trig v(vinn_source) val=0.75 fall=1 td={ramp} targ v(botn3) val=0.75 fall=1 td={ramp}
.meas tran tn3_4 trig v(vinn_source) val=0.95 fall=1 td={ramp} targ v(botn3) val=0.95 fall=1 td={ramp}
.meas tran tn2_0 trig v(vinn_source) val=0.05 fall=1 td={ramp} targ v(botn2) val=0.05 fall=1 td={ramp}
.meas tran tn2_1 trig v(vinn_source) val=0.25 fall=1 td={ramp} targ v(botn2) val=0.25 fall=1 td={ramp}
.meas tran tn2_2 trig v(vinn_source) val=0.5 fall=1 td={ramp} targ v(botn2) val=0.5 fall=1 td={ramp}
.meas tran tn2_3 trig v(vinn_source) val=0.75 fall=1 td={ramp} targ v(botn2) val=0.75 fall=1 td={ramp}
.meas tran tn2_4 trig v(vinn_source) val=0.95 fall=1 td={ramp} targ v(botn2) val=0.95 fall=1 td={ramp}
.meas tran tn1_0 trig v(vinn_source) val=0.05 fall=1 td={ramp} targ v(botn1) val=0.05 fall=1 td={ramp}
.meas tran tn1_1 trig v(vinn_source) val=0.25 fall=1 td={ramp} targ v(botn1) val=0.25 fall=1 td={ramp}
.meas tran tn1_2 trig v(vinn_source) val=0.5 fall=1 td={ramp} targ v(botn1) val=0.5 fall=1 td={ramp}
.meas tran tn1_3 trig v(vinn_source) val=0.75 fall=1 td={ramp} targ v(botn1) val=0.75 fall=1 td={ramp}
.meas tran tn1_4 trig v(vinn_source) val=0.95 fall=1 td={ramp} targ v(botn1) val=0.95 fall=1 td={ramp}
.meas tran tn0_0 trig v(vinn_source) val=0.05 fall=1 td={ramp} targ v(botn0) val=0.05 fall=1 td={ramp}
.meas tran tn0_1 trig v(vinn_source) val=0.25 fall=1 td={ramp} targ v(botn0) val=0.25 fall=1 td={ramp}
.meas tran tn0_2 trig v(vinn_source) val=0.5 fall=1 td={ramp} targ v(botn0) val=0.5 fall=1 td={ramp}
.meas tran tn0_3 trig v(vinn_source) val=0.75 fall=1 td={ramp} targ v(botn0) val=0.75 fall=1 td={ramp}
.meas tran tn0_4 trig v(vinn_source) val=0.95 fall=1 td={ramp} targ v(botn0) val=0.95 fall=1 td={ramp}
.meas tran tnd_0 trig v(vinn_source) val=0.05 fall=1 td={ramp} targ v(botnd) val=0.05 fall=1 td={ramp}
.meas tran tnd_1 trig v(vinn_source) val=0.25 fall=1 td={ramp} targ v(botnd) val=0.25 fall=1 td={ramp}
.meas tran tnd_2 trig v(vinn_source) val=0.5 fall=1 td={ramp} targ v(botnd) val=0.5 fall=1 td={ramp}
.meas tran tnd_3 trig v(vinn_source) val=0.75 fall=1 td={ramp} targ v(botnd) val=0.75 fall=1 td={ramp}
.meas tran tnd_4 trig v(vinn_source) val=0.95 fall=1 td={ramp} targ v(botnd) val=0.95 fall=1 td={ramp}

* Spread of each plate's delay over the levels
.meas tran spread_p7 param='max(max(max(max(tp7_0,tp7_1),tp7_2),tp7_3),tp7_4)-min(min(min(min(tp7_0,tp7_1),tp7_2),tp7_3),tp7_4)'
.meas tran spread_p6 param='max(max(max(max(tp6_0,tp6_1),tp6_2),tp6_3),tp6_4)-min(min(min(min(tp6_0,tp6_1),tp6_2),tp6_3),tp6_4)'
.meas tran spread_p5 param='max(max(max(max(tp5_0,tp5_1),tp5_2),tp5_3),tp5_4)-min(min(min(min(tp5_0,tp5_1),tp5_2),tp5_3),tp5_4)'
.meas tran spread_p4 param='max(max(max(max(tp4_0,tp4_1),tp4_2),tp4_3),tp4_4)-min(min(min(min(tp4_0,tp4_1),tp4_2),tp4_3),tp4_4)'
.meas tran spread_p3 param='max(max(max(max(tp3_0,tp3_1),tp3_2),tp3_3),tp3_4)-min(min(min(min(tp3_0,tp3_1),tp3_2),tp3_3),tp3_4)'
.meas tran spread_p2 param='max(max(max(max(tp2_0,tp2_1),tp2_2),tp2_3),tp2_4)-min(min(min(min(tp2_0,tp2_1),tp2_2),tp2_3),tp2_4)'
.meas tran spread_p1 param='max(max(max(max(tp1_0,tp1_1),tp1_2),tp1_3),tp1_4)-min(min(min(min(tp1_0,tp1_1),tp1_2),tp1_3),tp1_4)'
.meas tran spread_p0 param='max(max(max(max(tp0_0,tp0_1),tp0_2),tp0_3),tp0_4)-min(min(min(min(tp0_0,tp0_1),tp0_2),tp0_3),tp0_4)'
.meas tran spread_pd param='max(max(max(max(tpd_0,tpd_1),tpd_2),tpd_3),tpd_4)-min(min(min(min(tpd_0,tpd_1),tpd_2),tpd_3),tpd_4)'
.meas tran spread_n7 param='max(max(max(max(tn7_0,tn7_1),tn7_2),tn7_3),tn7_4)-min(min(min(min(tn7_0,tn7_1),tn7_2),tn7_3),tn7_4)'
.meas tran spread_n6 param='max(max(max(max(tn6_0,tn6_1),tn6_2),tn6_3),tn6_4)-min(min(min(min(tn6_0,tn6_1),tn6_2),tn6_3),tn6_4)'
.meas tran spread_n5 param='max(max(max(max(tn5_0,tn5_1),tn5_2),tn5_3),tn5_4)-min(min(min(min(tn5_0,tn5_1),tn5_2),tn5_3),tn5_4)'
.meas tran spread_n4 param='max(max(max(max(tn4_0,tn4_1),tn4_2),tn4_3),tn4_4)-min(min(min(min(tn4_0,tn4_1),tn4_2),tn4_3),tn4_4)'
.meas tran spread_n3 param='max(max(max(max(tn3_0,tn3_1),tn3_2),tn3_3),tn3_4)-min(min(min(min(tn3_0,tn3_1),tn3_2),tn3_3),tn3_4)'
.meas tran spread_n2 param='max(max(max(max(tn2_0,tn2_1),tn2_2),tn2_3),tn2_4)-min(min(min(min(tn2_0,tn2_1),tn2_2),tn2_3),tn2_4)'
.meas tran spread_n1 param='max(max(max(max(tn1_0,tn1_1),tn1_2),tn1_3),tn1_4)-min(min(min(min(tn1_0,tn1_1),tn1_2),tn1_3),tn1_4)'
.meas tran spread_n0 param='max(max(max(max(tn0_0,tn0_1),tn0_2),tn0_3),tn0_4)-min(min(min(min(tn0_0,tn0_1),tn0_2),tn0_3),tn0_4)'
.meas tran spread_nd param='max(max(max(max(tnd_0,tnd_1),tnd_2),tnd_3),tnd_4)-min(min(min(min(tnd_0,tnd_1),tnd_2),tnd_3),tnd_4)'
.meas tran delta_tau_ns param='1e9*max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(spread_p7,spread_p6),spread_p5),spread_p4),spread_p3),spread_p2),spread_p1),spread_p0),spread_pd),spread_n7),spread_n6),spread_n5),spread_n4),spread_n3),spread_n2),spread_n1),spread_n0),spread_nd)'

* Boosted gate drive over the ramp
Bdrivep drivep 0 v=v(gbp)-v(vinp)
Bdriven driven 0 v=v(gbn)-v(vinn)
.meas tran drive_p min v(drivep) from={ramp} to={ramp+slope_time}
.meas tran drive_n min v(driven) from={ramp} to={ramp+slope_time}
.meas tran gate_drive_v param='min(drive_p,drive_n)'

* Run
* The transient stays outside the control block, because ngspice in batch
* mode would run the measures a second time after a control-block tran and
* fail every param measure there.
.tran 0.1n 232n 0 0.5n
.control
set num_threads=1
save v(vinp_source) v(vinn_source) v(drivep) v(driven)
save v(botp7) v(botp6) v(botp5) v(botp4) v(botp3) v(botp2) v(botp1) v(botp0) v(botpd) v(botn7) v(botn6) v(botn5) v(botn4) v(botn3) v(botn2) v(botn1) v(botn0) v(botnd)
.endc

.end
