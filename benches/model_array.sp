runsar model_array: the array's top-plate steps for each bit, one held zero input

.include $ROOT/circuits/runsar_core.sp

* Operating levels
.param vddd={vdd-0.05} vcm=0.70
.param period=41.6667n release=104n
.param vin=0

* Controller edges
* Each line changes 0.35 ns after a rising CLK edge, as the controller's
* outputs do through d_cosim and its bridges. The input is held at edge 6.
* The MSB trial fires the comparator once, then FIRE stays low while the
* code steps to 0 and through 128 plus each lower bit, one period each.
.param hold={6*period+0.35n} edge=50p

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
VINP vinp_source 0 {0.5+vin/2}
VINN vinn_source 0 {0.5-vin/2}
RINP vinp_source vinp 1k
RINN vinn_source vinn 1k

* Clock and PD, 50 ohm and 1 ns edges
VCLK clk_source 0 pulse(0 {vddd} 0 1n 1n {period/2-1n} {period})
RCLK clk_source clk 50
VPD pd_source 0 pwl(0 {vddd} {release} {vddd} {release+1n} 0)
RPD pd_source pd 50

* Controller outputs
VSAMPLE sample_drive 0 pwl(0 {vddd} {hold} {vddd} {hold+edge} 0)
VFIRE fire_drive 0 pulse(0 {vddd} {hold} {edge} {edge} {period-edge} 1)
VDAC7 dac7_drive 0 pwl(0 0 {hold} 0 {hold+edge} {vddd} {hold+period} {vddd} {hold+period+edge} 0
+ {hold+2*period} 0 {hold+2*period+edge} {vddd})
VDAC6 dac6_drive 0 pulse(0 {vddd} {hold+2*period} {edge} {edge} {period-edge} 1)
VDAC5 dac5_drive 0 pulse(0 {vddd} {hold+3*period} {edge} {edge} {period-edge} 1)
VDAC4 dac4_drive 0 pulse(0 {vddd} {hold+4*period} {edge} {edge} {period-edge} 1)
VDAC3 dac3_drive 0 pulse(0 {vddd} {hold+5*period} {edge} {edge} {period-edge} 1)
VDAC2 dac2_drive 0 pulse(0 {vddd} {hold+6*period} {edge} {edge} {period-edge} 1)
VDAC1 dac1_drive 0 pulse(0 {vddd} {hold+7*period} {edge} {edge} {period-edge} 1)
VDAC0 dac0_drive 0 pulse(0 {vddd} {hold+8*period} {edge} {edge} {period-edge} 1)

* Buffers into the core, as in the converter
Xsample sample sample_drive vddd 0 sg13g2_buf_1
Xfire   fire   fire_drive   vddd 0 sg13g2_buf_1
Xdac7   dac7   dac7_drive   vddd 0 sg13g2_buf_1
Xdac6   dac6   dac6_drive   vddd 0 sg13g2_buf_1
Xdac5   dac5   dac5_drive   vddd 0 sg13g2_buf_1
Xdac4   dac4   dac4_drive   vddd 0 sg13g2_buf_1
Xdac3   dac3   dac3_drive   vddd 0 sg13g2_buf_1
Xdac2   dac2   dac2_drive   vddd 0 sg13g2_buf_1
Xdac1   dac1   dac1_drive   vddd 0 sg13g2_buf_1
Xdac0   dac0   dac0_drive   vddd 0 sg13g2_buf_1

* Analog core
XCORE vinp vinn vcm vref clk pd sample fire
+ dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 cmpraw vdda 0 runsar_core
CLC cmpraw 0 5f

* Run
.control
set num_threads=1
save v(xcore.topp) v(xcore.topn) v(xcore.latch) v(xcore.top)
tran 0.5n 668n
write model_array.raw
.endc

.end
