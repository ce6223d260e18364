runsar model_sampler: bottom-plate delay against input, and the top plates' sampled noise

.include $ROOT/circuits/runsar_core.sp

* Operating levels
* SAMPLE held high keeps the core tracking once PD is released: top plates on
* VCM, every bottom plate on its input through its gate with the bootstraps
* boosting, drivers off. PD charges the bootstraps first.
.param vddd={vdd-0.05} vcm=0.70
.param release=20n

* Supplies and references, 1 ohm each
VDDA vdda_source 0 {vdd}
RDDA vdda_source vdda 1
VDDD vddd_source 0 {vddd}
RDDD vddd_source vddd 1
VREF vref_source 0 {vref}
RREF vref_source vref 1
VCM vcm_source 0 {vcm}
RCM vcm_source vcm 1

* Differential input, 1 kohm a side
* VINN mirrors VINP about 0.5 V, as a differential sine drives them. VINP
* starts at mid-scale for the noise run, then ramps to 0, up to 1 V and back
* to 0 at 5 mV/ns, near the steepest slope of a full-scale 1 MHz sine.
VINP vinp_source 0 pwl(0 0.5 100n 0.5 200n 0 400n 1 600n 0) ac 0.5
BINN vinn_source 0 v=1-v(vinp_source)
RINP vinp_source vinp 1k
RINN vinn_source vinn 1k

* Clock and controls held
VCLK clk 0 0
VPD pd 0 pwl(0 {vddd} {release} {vddd} {release+1n} 0)
VSAMPLE sample 0 {vddd}
VFIRE fire 0 0
VDAC dac 0 0

* Analog core
XCORE vinp vinn vcm vref clk pd sample fire
+ dac dac dac dac dac dac dac dac cmpraw vdda 0 runsar_core
CLC cmpraw 0 5f

* Run
* The noise on the top plates at mid-scale, which the top switches hold when
* they open, with the core in power-down, since the bootstraps' floating
* nodes have no operating point while they boost. Then the ramps, from which
* each bottom plate's lag behind its input gives its delay, and the top-plate
* difference that the ramps leave against the top switches gives the time
* constant with which those switches reset the top plates.
.control
set num_threads=1
noise v(xcore.topp,xcore.topn) vinp dec 20 1k 100g
print onoise_total
save v(vinp_source) v(vinn_source) v(xcore.topp) v(xcore.topn)
save v(xcore.botp7) v(xcore.botp6) v(xcore.botp5) v(xcore.botp4) v(xcore.botp3) v(xcore.botp2) v(xcore.botp1) v(xcore.botp0) v(xcore.botpd)
save v(xcore.botn7) v(xcore.botn6) v(xcore.botn5) v(xcore.botn4) v(xcore.botn3) v(xcore.botn2) v(xcore.botn1) v(xcore.botn0) v(xcore.botnd)
tran 0.2n 600n 0 0.5n
write model_sampler.raw
.endc

.end
