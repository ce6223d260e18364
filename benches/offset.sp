runsar comparator input-referred offset

* VCM sits where the slow-corner decision time stops improving
.param vcm=0.70
.param period=41.667n
.param span=40m
.param cycles=100

* supply
Vvdd   vdd_src 0 {vdd}
Rvdd   vdd_src vdda 1
Vvss   vss 0 0

* inputs, each through 1 kOhm onto the DAC capacitance
* The differential input ramps from -span/2 to +span/2 over the cycles, about 0.4 mV a decision.
Vinp   inp_src 0 pwl(0 {vcm-span/4} 20n {vcm-span/4} {20n+cycles*period} {vcm+span/4})
Vinn   inn_src 0 pwl(0 {vcm+span/4} 20n {vcm+span/4} {20n+cycles*period} {vcm-span/4})
Rinp   inp_src inp 1k
Rinn   inn_src inn 1k
XCdacp inp vss cap_cmim w=24.7u l=24.7u
XCdacn inn vss cap_cmim w=24.7u l=24.7u

* clock and reset
Vlatch latch_src 0 pulse(0 {vdd} 20n 1n 1n 19n {period})
Rlatch latch_src latch 50
Vpdb   pdb_src 0 pwl(0 0 4n 0 5n {vdd})
Rpdb   pdb_src pdb 50

* comparator and next-stage load
Xdut   inp inn latch pdb cmp vdda vss runsar_comparator
XCload cmp vss cap_cmim w=3.6u l=3.6u

* analysis
.control
set num_threads=1
save time v(vdda) v(latch) v(cmp) v(inp) v(inn)
tran 50p 4.2u
write offset.raw
.endc

.end
