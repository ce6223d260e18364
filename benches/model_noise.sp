runsar model_noise: the comparator's input pair at the onset of regeneration

* The pair is copied finger for finger, since the cell's own devices can't be
* held at a point of its transient. The decision run gives the bias: gates at
* VCM, tail and drains at their voltages when the outputs part by 1 mV.
.param vcm=0.70
.param vbalance=0
.param vtail=0.05
.param vdrain=0.6

* supply
Vvss   vss 0 0

* gates, the sample's own offset cancelled
Vinp   inp 0 dc {vcm+vbalance/2} ac 1
Vinn   inn 0 dc {vcm-vbalance/2}

* tail and drains held, drain currents sensed
Vtail  tail 0 {vtail}
Vdp    dp_hold 0 {vdrain}
Vdn    dn_hold 0 {vdrain}
Vsensep dp_hold dp 0
Vsensen dn_hold dn 0

* input pair, 7 fingers of 2/1 um a side
XMinp1 dp inp tail vss sg13_lv_nmos w=2u l=1u ng=1
XMinp2 dp inp tail vss sg13_lv_nmos w=2u l=1u ng=1
XMinp3 dp inp tail vss sg13_lv_nmos w=2u l=1u ng=1
XMinp4 dp inp tail vss sg13_lv_nmos w=2u l=1u ng=1
XMinp5 dp inp tail vss sg13_lv_nmos w=2u l=1u ng=1
XMinp6 dp inp tail vss sg13_lv_nmos w=2u l=1u ng=1
XMinp7 dp inp tail vss sg13_lv_nmos w=2u l=1u ng=1
XMinn1 dn inn tail vss sg13_lv_nmos w=2u l=1u ng=1
XMinn2 dn inn tail vss sg13_lv_nmos w=2u l=1u ng=1
XMinn3 dn inn tail vss sg13_lv_nmos w=2u l=1u ng=1
XMinn4 dn inn tail vss sg13_lv_nmos w=2u l=1u ng=1
XMinn5 dn inn tail vss sg13_lv_nmos w=2u l=1u ng=1
XMinn6 dn inn tail vss sg13_lv_nmos w=2u l=1u ng=1
XMinn7 dn inn tail vss sg13_lv_nmos w=2u l=1u ng=1

* differential drain current as a voltage, 1 V per mA
Hdiff  out 0 ccvs Vsensep 1k
Hsub   out_ref 0 ccvs Vsensen 1k

* analysis
.control
set num_threads=1
op
print i(vsensep) i(vsensen)
noise v(out,out_ref) vinp dec 20 100k 100g
setplot noise1
wrdata model_noise.txt inoise_spectrum
.endc

.end
