runsar hold: MSB trial of +FS, then of -FS, held for the search

.include $ROOT/circuits/runsar_core.sp

* Operating levels
.param vddd={vdd-0.05} vcm=0.70
.param period=41.6667n
.param lsb={2*vref/256}

* Inputs at the centres of codes 254 and 1
.param vhigh={(254-128+0.5)*lsb} vlow={(1-128+0.5)*lsb}

* Frames
* PD is released after the operating point has charged the bootstraps. The
* first frame tracks only 50 ns, since the plates start on the input, and
* the second tracks the usual four periods. Each hold is the 8 periods of a
* search, and the input steps while the first is held.
.param release=5n
.param first=60n
.param second={first+12*period}
.param tstep={first+100n}
.param tedge=1n

* Supplies and references, 1 ohm each
VDDA vdda_source 0 {vdd}
RDDA vdda_source vdda 1
VREF vref_source 0 {vref}
RREF vref_source vref 1
VCM vcm_source 0 {vcm}
RCM vcm_source vcm 1
VDDD vddd 0 {vddd}

* Differential input, 1 kohm a side
VINP vinp_source 0 pwl(0 {0.5+vhigh/2} {tstep} {0.5+vhigh/2} {tstep+tedge} {0.5+vlow/2})
VINN vinn_source 0 pwl(0 {0.5-vhigh/2} {tstep} {0.5-vhigh/2} {tstep+tedge} {0.5-vlow/2})
RINP vinp_source vinp 1k
RINN vinn_source vinn 1k

* Controls, 50 ohm and 1 ns edges
* CLK and FIRE stay low, so the comparator stays in reset and its kick
* is left out of the drift.
VPD pd_source 0 pwl(0 {vddd} {release} {vddd} {release+1n} 0)
RPD pd_source pd 50
VSAMPLE sample_source 0 pwl(0 {vddd} {first} {vddd} {first+1n} 0
+ {first+8*period} 0 {first+8*period+1n} {vddd}
+ {second} {vddd} {second+1n} 0
+ {second+8*period} 0 {second+8*period+1n} {vddd})
RSAMPLE sample_source sample 50
RCLK 0 clk 50
RFIRE 0 fire 50

* DAC at the MSB trial
RDAC7 vddd dac7 50
RDAC6 0 dac6 50
RDAC5 0 dac5 50
RDAC4 0 dac4 50
RDAC3 0 dac3 50
RDAC2 0 dac2 50
RDAC1 0 dac1 50
RDAC0 0 dac0 50

* Core
XCORE vinp vinn vcm vref clk pd sample fire
+ dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 cmp vdda 0 runsar_core

* Run
* The second hold ends near 894 ns.
.control
set num_threads=1
save v(vdda) v(vcm) v(vinp_source) v(vinn_source) v(xcore.topp) v(xcore.topn)
save v(xcore.top) v(xcore.gt) v(xcore.trackb) v(xcore.drive)
tran 0.5n 905n
write hold.raw
.endc

.end
