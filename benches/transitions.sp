runsar transitions: a sequence of DC conversions from PD release, one input a frame

.include $ROOT/circuits/runsar_core.sp
.include $ROOT/benches/sar_io.inc

* Operating levels
.param vddd={vdd-0.05} vcm=0.70
.param period=41.6667n release=104n
.param vin=0

* Differential input, 1 kohm a side
* The search replaces both sources with a PWL that steps once a frame, about
* 160 ns after each sampling instant, while the bottom plates are off the input.
VINP vinp_source 0 {0.5+vin/2}
VINN vinn_source 0 {0.5-vin/2}
RINP vinp_source vinp 1k
RINN vinn_source vinn 1k

* Supplies and references, 1 ohm each
VDDA vdda_source 0 {vdd}
RDDA vdda_source vdda 1
VDDD vddd_source 0 {vddd}
RDDD vddd_source vddd 1
VREF vref_source 0 {vref}
RREF vref_source vref 1
VCM vcm_source 0 {vcm}
RCM vcm_source vcm 1

* Clock and controls, 50 ohm and 1 ns edges
VCLK clk_source 0 pulse(0 {vddd} 0 1n 1n {period/2-1n} {period})
RCLK clk_source clk 50
VPD pd_source 0 pwl(0 {vddd} {release} {vddd} {release+1n} 0)
RPD pd_source pd 50
VTM tm_source 0 0
RTM tm_source tm 50
VTC tc_source 0 0
RTC tc_source tc 50

* Controller and interface
XSAR clk pd tm tc tc tc tc tc tc tc tc cmpraw
+ code7 code6 code5 code4 code3 code2 code1 code0 done cmp
+ dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 sample fire vddd 0 runsar_sar_io

* Analog core
XCORE vinp vinn vcm vref clk pd sample fire
+ dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 cmpraw vdda 0 runsar_core

* Pin loads
CL7 code7 0 10f
CL6 code6 0 10f
CL5 code5 0 10f
CL4 code4 0 10f
CL3 code3 0 10f
CL2 code2 0 10f
CL1 code1 0 10f
CL0 code0 0 10f
CLD done 0 10f
CLC cmp 0 10f

* Run
* The search sets the stop time a few ns after the last frame's DONE.
.control
set num_threads=1
* ngspice lowers the time-step tolerance trtol from 7 to 1 in any deck with
* XSPICE devices, here d_cosim and its bridges. 3 takes about a fifth less
* CPU for the same decisions; 7 lost a run at ss, -40 C (doc/failures.md)
set xtrtol=3
save v(done) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
save v(xcore.top) v(xcore.latch) v(xcore.topp) v(xcore.topn) v(vinp_source) v(vinn_source)
tran 0.5n 0.945u
write transitions.raw
.endc

.end
