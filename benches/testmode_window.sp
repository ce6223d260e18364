runsar testmode_window: a test frame at the edge of the test-mode input window, then a normal frame

.include $ROOT/circuits/runsar_core.sp
.include $ROOT/benches/sar_io.inc

* Operating levels
* The input defaults to the edge of the 1.0 V window around the trip point
* of code tc that lies inside full scale.
.param vddd={vdd-0.05} vcm=0.70
.param period=41.6667n release=104n
.param lsb={2*vref/256} window=1.0
.param tc=255
.param vin={tc >= 128 ? (tc-128)*lsb-window : (tc-128)*lsb+window}

* TM is registered at the c10 edge that ends the test frame, near 709 ns, so
* it falls a quarter period after the c9 edge to make the next frame normal.
.param tmfall={16.25*period}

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
VTM tm_source 0 pwl(0 {vddd} {tmfall} {vddd} {tmfall+1n} 0)
RTM tm_source tm 50

* Test code, one source a bit
VTC7 tc7_source 0 {vddd*floor(tc/128)}
VTC6 tc6_source 0 {vddd*(floor(tc/64)-2*floor(tc/128))}
VTC5 tc5_source 0 {vddd*(floor(tc/32)-2*floor(tc/64))}
VTC4 tc4_source 0 {vddd*(floor(tc/16)-2*floor(tc/32))}
VTC3 tc3_source 0 {vddd*(floor(tc/8)-2*floor(tc/16))}
VTC2 tc2_source 0 {vddd*(floor(tc/4)-2*floor(tc/8))}
VTC1 tc1_source 0 {vddd*(floor(tc/2)-2*floor(tc/4))}
VTC0 tc0_source 0 {vddd*(tc-2*floor(tc/2))}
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
* The normal frame's DONE falls near 1.25 us.
.control
set num_threads=1
* ngspice lowers the time-step tolerance trtol from 7 to 1 in any deck with
* XSPICE devices, here d_cosim and its bridges. 3 takes about a fifth less
* CPU for the same decisions; 7 lost a run at ss, -40 C (doc/failures.md)
set xtrtol=3
save v(done) v(cmp) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
save v(dac7) v(dac6) v(dac5) v(dac4) v(dac3) v(dac2) v(dac1) v(dac0)
save v(xcore.top) v(xcore.topp) v(xcore.topn) v(vinp_source) v(vinn_source)
tran 0.5n 1.3u
write testmode_window.raw
.endc

.end
