runsar model_sampler: bottom-plate delay against input, and the top plates' sampled noise

.include $ROOT/circuits/runsar_core.sp

* Operating levels
* PD holds the core in its tracking state: top plates on VCM, every bottom
* plate on its input through its gate, drivers off.
.param vddd={vdd-0.05} vcm=0.70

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
* VINN mirrors VINP about 0.5 V, as a differential sine drives them.
VINP vinp_source 0 dc 0.5 ac 0.5
BINN vinn_source 0 v=1-v(vinp_source)
RINP vinp_source vinp 1k
RINN vinn_source vinn 1k

* Clock and controls held
VCLK clk 0 0
VPD pd 0 {vddd}
VSAMPLE sample 0 {vddd}
VFIRE fire 0 0
VDAC dac 0 0

* Analog core
XCORE vinp vinn vcm vref clk pd sample fire
+ dac dac dac dac dac dac dac dac cmpraw vdda 0 runsar_core
CLC cmpraw 0 5f

* Run
* Each bottom plate's delay behind its input at 1 MHz, from 0 to 1 V on the
* P side (1 to 0 V on the N side), then the noise on the top plates at
* mid-scale, which the top switches hold when they open.
.control
set num_threads=1
foreach vp 0.00 0.05 0.10 0.15 0.20 0.25 0.30 0.35 0.40 0.45 0.50 0.55 0.60 0.65 0.70 0.75 0.80 0.85 0.90 0.95 1.00
  alter vinp dc = $vp
  ac lin 1 1meg 1meg
  foreach bit 7 6 5 4 3 2 1 0 d
    let delayp = -ph(v(xcore.botp$bit)/v(vinp_source))/(2*pi*1e6)
    let delayn = -ph(v(xcore.botn$bit)/v(vinn_source))/(2*pi*1e6)
    echo "delay $vp p$bit $&delayp"
    echo "delay $vp n$bit $&delayn"
  end
end
alter vinp dc = 0.5
noise v(xcore.topp,xcore.topn) vinp dec 20 1k 100g
print onoise_total
.endc

.end
