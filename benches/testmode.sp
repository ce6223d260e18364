runsar testmode: two frames at one DC input, normal or test mode

.include $ROOT/circuits/runsar_core.sp
.include $ROOT/benches/sar_io.inc

* Operating levels
* vin and tm are set for each search point.
.param vddd={vdd-0.05} vcm=0.70
.param period=41.6667n release=104n
.param vin=0 tm=0 code=128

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

* Clock and controls, 50 ohm and 1 ns edges
VCLK clk_source 0 pulse(0 {vddd} 0 1n 1n {period/2-1n} {period})
RCLK clk_source clk 50
VPD pd_source 0 pwl(0 {vddd} {release} {vddd} {release+1n} 0)
RPD pd_source pd 50
VTM tm_source 0 {tm*vddd}
RTM tm_source tm 50

* Test code, one source a bit
VTC7 tc7_source 0 {vddd*floor(code/128)}
VTC6 tc6_source 0 {vddd*(floor(code/64)-2*floor(code/128))}
VTC5 tc5_source 0 {vddd*(floor(code/32)-2*floor(code/64))}
VTC4 tc4_source 0 {vddd*(floor(code/16)-2*floor(code/32))}
VTC3 tc3_source 0 {vddd*(floor(code/8)-2*floor(code/16))}
VTC2 tc2_source 0 {vddd*(floor(code/4)-2*floor(code/8))}
VTC1 tc1_source 0 {vddd*(floor(code/2)-2*floor(code/4))}
VTC0 tc0_source 0 {vddd*(code-2*floor(code/2))}
RTC7 tc7_source tc7 50
RTC6 tc6_source tc6 50
RTC5 tc5_source tc5 50
RTC4 tc4_source tc4 50
RTC3 tc3_source tc3 50
RTC2 tc2_source tc2 50
RTC1 tc1_source tc1 50
RTC0 tc0_source tc0 50

* Controller and interface
XSAR clk pd tm tc7 tc6 tc5 tc4 tc3 tc2 tc1 tc0 cmpraw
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
* The second frame is judged 1.5 periods after its sampling instant, near
* 0.939 us, so the run stops a few ns later. The top plates at its LATCH edge
* place the next search points.
.control
set num_threads=1
* ngspice lowers the time-step tolerance trtol from 7 to 1 in any deck with
* XSPICE devices, here d_cosim and its bridges. 3 takes about a fifth less
* CPU for the same decisions; 7 lost a run at ss, -40 C (doc/failures.md)
set xtrtol=3
save v(cmp) v(dac7)
save v(xcore.top) v(xcore.latch) v(xcore.topp) v(xcore.topn)
tran 0.5n 0.945u
write testmode.raw
.endc

.end
