runsar convert: eight DC conversions from power-down release

.include $ROOT/circuits/runsar_core.sp
.include $ROOT/benches/sar_io.inc

* Operating levels
* VDDD sits 50 mV under VDDA, the largest split allowed between the two, so
* VDDD-level gate inputs on VDDA leave their PMOS nearly off.
.param vddd={vdd-0.05} vcm=0.70
.param period=41.6667n release=600n
.param lsb={2*vref/256}

* Input levels, each at a code centre, scrambled so that neighbours differ
.param vin0={(170-128+0.5)*lsb} vin1={(1-128+0.5)*lsb} vin2={(254-128+0.5)*lsb} vin3={(83-128+0.5)*lsb}
.param vin4={(128-128+0.5)*lsb} vin5={(40-128+0.5)*lsb} vin6={(213-128+0.5)*lsb} vin7={(127-128+0.5)*lsb}

* Input steps fall 100 ns after each sampling instant, while the
* bottom plates are off the input.
.param tstep={release + 8*period + 100n}
.param tedge=1n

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
VINP vinp_source 0 pwl(0 {0.5+vin0/2}
+ {tstep} {0.5+vin0/2} {tstep+tedge} {0.5+vin1/2}
+ {tstep+500n} {0.5+vin1/2} {tstep+500n+tedge} {0.5+vin2/2}
+ {tstep+1000n} {0.5+vin2/2} {tstep+1000n+tedge} {0.5+vin3/2}
+ {tstep+1500n} {0.5+vin3/2} {tstep+1500n+tedge} {0.5+vin4/2}
+ {tstep+2000n} {0.5+vin4/2} {tstep+2000n+tedge} {0.5+vin5/2}
+ {tstep+2500n} {0.5+vin5/2} {tstep+2500n+tedge} {0.5+vin6/2}
+ {tstep+3000n} {0.5+vin6/2} {tstep+3000n+tedge} {0.5+vin7/2})
VINN vinn_source 0 pwl(0 {0.5-vin0/2}
+ {tstep} {0.5-vin0/2} {tstep+tedge} {0.5-vin1/2}
+ {tstep+500n} {0.5-vin1/2} {tstep+500n+tedge} {0.5-vin2/2}
+ {tstep+1000n} {0.5-vin2/2} {tstep+1000n+tedge} {0.5-vin3/2}
+ {tstep+1500n} {0.5-vin3/2} {tstep+1500n+tedge} {0.5-vin4/2}
+ {tstep+2000n} {0.5-vin4/2} {tstep+2000n+tedge} {0.5-vin5/2}
+ {tstep+2500n} {0.5-vin5/2} {tstep+2500n+tedge} {0.5-vin6/2}
+ {tstep+3000n} {0.5-vin6/2} {tstep+3000n+tedge} {0.5-vin7/2})
RINP vinp_source vinp 1k
RINN vinn_source vinn 1k

* Clock and controls, 50 ohm and 1 ns edges
* PD is released between clock edges, as an asynchronous input would be.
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
.control
set num_threads=1
* ngspice lowers the time-step tolerance trtol from 7 to 1 in any deck with
* XSPICE devices, here d_cosim and its bridges. 3 takes about a fifth less
* CPU for the same decisions; 7 lost a run at ss, -40 C (doc/failures.md)
set xtrtol=3
save v(done) v(cmp) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
save v(xcore.topp) v(xcore.topn) v(xcore.top) v(xcore.latch) v(pd)
save v(vinp_source) v(vinn_source) i(vdda) i(vref) i(vddd)
save v(vdda) v(vinp) v(vinn) v(xcore.drive) v(xcore.boost) v(xcore.liftb) v(xcore.gbp) v(xcore.gbn)
save v(xcore.xbsp.top) v(xcore.xbsp.bot) v(xcore.xbsp.pg) v(xcore.xbsp.off)
save v(xcore.xbsn.top) v(xcore.xbsn.bot) v(xcore.xbsn.pg) v(xcore.xbsn.off)
save v(vcm) v(xcore.gt) v(xcore.topliftb) v(xcore.xbst.top) v(xcore.xbst.bot) v(xcore.xbst.pg) v(xcore.xbst.off)
save v(xcore.botp7) v(xcore.botp6) v(xcore.botp5) v(xcore.botp4) v(xcore.botp3) v(xcore.botp2) v(xcore.botp1) v(xcore.botp0) v(xcore.botpd)
save v(xcore.botn7) v(xcore.botn6) v(xcore.botn5) v(xcore.botn4) v(xcore.botn3) v(xcore.botn2) v(xcore.botn1) v(xcore.botn0) v(xcore.botnd)
tran 0.5n 4.85u
write convert.raw
.endc

.end
