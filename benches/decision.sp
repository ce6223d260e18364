runsar comparator decision time

* VCM sits where the slow-corner decision time stops improving
.param vcm=0.70
.param period=41.667n
.param large=0.9
.param small=1m
* bias cancels a mismatch sample's own offset when the model asks for it
.param bias=0

* supply
Vvdd   vdd_src 0 {vdd}
Rvdd   vdd_src vdda 1
Vvss   vss 0 0

* inputs, each through 1 kOhm onto the DAC capacitance
* Large opposite inputs preset the SR latch before each 1 mV evaluation.
Vinp   inp_src 0 pwl(0 {vcm+bias/2-large/2} 45n {vcm+bias/2-large/2} 46n {vcm+bias/2+small/2}
+                  86.67n {vcm+bias/2+small/2} 87.67n {vcm+bias/2+large/2} 128.33n {vcm+bias/2+large/2} 129.33n {vcm+bias/2-small/2})
Vinn   inn_src 0 pwl(0 {vcm-bias/2+large/2} 45n {vcm-bias/2+large/2} 46n {vcm-bias/2-small/2}
+                  86.67n {vcm-bias/2-small/2} 87.67n {vcm-bias/2-large/2} 128.33n {vcm-bias/2-large/2} 129.33n {vcm-bias/2+small/2})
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

* replica input fingers
* Each copies the terminal voltages of one input finger, so its threshold is
* that finger's at the same bias. The comparator's own devices are renumbered
* in an extracted netlist and can't be probed by name.
Bgatep rgatep 0 v=v(inp)
Bdrainp rdrainp 0 v=v(xdut.dp)
Bsourcep rsourcep 0 v=v(xdut.tail)
Xreplicap rdrainp rgatep rsourcep vss sg13_lv_nmos w=2u l=1u ng=1
Bgaten rgaten 0 v=v(inn)
Bdrainn rdrainn 0 v=v(xdut.dn)
Bsourcen rsourcen 0 v=v(xdut.tail)
Xreplican rdrainn rgaten rsourcen vss sg13_lv_nmos w=2u l=1u ng=1

* analysis
.control
set num_threads=1
save time i(vvdd) v(vdda) v(latch) v(cmp) v(inp) v(inn) v(xdut.outp) v(xdut.outn) v(xdut.dp) v(xdut.dn) v(xdut.tail)
save @n.xreplicap.nsg13_lv_nmos[vth] @n.xreplican.nsg13_lv_nmos[vth]
* Steps of at most 20 ps: the time-step control resolves the regeneration
* itself, and a 5 ps ceiling cost four times the CPU for 0.3 ps on the
* decision time at typical
tran 5p 170n 0 20p
write decision.raw
.endc

.end
