runsar bootstrap: both bootstraps on their own VDDA beside the sampler, array and drivers

* Core without its comparator
* Joined and loaded as in runsar_core, and instantiated as XCORE so that its
* nodes have the names that the whole-core benches read. The bottom plates'
* bootstraps take VDDB, so their current is read apart from the timing
* block's and the top plates' bootstrap's.
.subckt bootstrap_core VINP VINN VCM VREF CLK PD SAMPLE FIRE
+ DAC7 DAC6 DAC5 DAC4 DAC3 DAC2 DAC1 DAC0 VDDA VDDB VSS

XTIM CLK PD SAMPLE FIRE top topb topliftb trackb boost boostb liftb drive latch pdb pda VDDA VSS runsar_timing

XSMP VINP VINN VCM topp topn
+ botp7 botp6 botp5 botp4 botp3 botp2 botp1 botp0 botpd
+ botn7 botn6 botn5 botn4 botn3 botn2 botn1 botn0 botnd
+ gt pda gbp gbn trackb VDDA VSS runsar_sampler

XBSP VINP gbp boost boostb liftb VDDB VSS runsar_bootstrap
XBSN VINN gbn boost boostb liftb VDDB VSS runsar_bootstrap
XBST VCM gt top topb topliftb VDDA VSS runsar_bootstrap

XDAC topp topn
+ botp7 botp6 botp5 botp4 botp3 botp2 botp1 botp0 botpd
+ botn7 botn6 botn5 botn4 botn3 botn2 botn1 botn0 botnd VSS runsar_cdac

XDRV DAC7 DAC6 DAC5 DAC4 DAC3 DAC2 DAC1 DAC0 drive
+ botp7 botp6 botp5 botp4 botp3 botp2 botp1 botp0 botpd
+ botn7 botn6 botn5 botn4 botn3 botn2 botn1 botn0 botnd VREF VDDA VSS runsar_driver

* Wire loads
XWtp topp VSS cparasitic c=15f
XWtn topn VSS cparasitic c=15f
XWbp7 botp7 VSS cparasitic c=20f
XWbn7 botn7 VSS cparasitic c=20f
XWbp6 botp6 VSS cparasitic c=12f
XWbn6 botn6 VSS cparasitic c=12f
XWbp5 botp5 VSS cparasitic c=8f
XWbn5 botn5 VSS cparasitic c=8f
XWbp4 botp4 VSS cparasitic c=5f
XWbn4 botn4 VSS cparasitic c=5f
XWbp3 botp3 VSS cparasitic c=4f
XWbn3 botn3 VSS cparasitic c=4f
XWbp2 botp2 VSS cparasitic c=3f
XWbn2 botn2 VSS cparasitic c=3f
XWbp1 botp1 VSS cparasitic c=3f
XWbn1 botn1 VSS cparasitic c=3f
XWbp0 botp0 VSS cparasitic c=3f
XWbn0 botn0 VSS cparasitic c=3f
XWbpd botpd VSS cparasitic c=3f
XWbnd botnd VSS cparasitic c=3f
XWlatch latch VSS cparasitic c=5f
XWtop top VSS cparasitic c=5f
XWtopb topb VSS cparasitic c=5f
XWtopliftb topliftb VSS cparasitic c=5f
XWgt gt VSS cparasitic c=10f
XWpda pda VSS cparasitic c=5f
XWgbp gbp VSS cparasitic c=5f
XWgbn gbn VSS cparasitic c=5f
XWboost boost VSS cparasitic c=5f
XWboostb boostb VSS cparasitic c=5f
XWliftb liftb VSS cparasitic c=5f
XWtrackb trackb VSS cparasitic c=20f
XWdrive drive VSS cparasitic c=15f

.ends bootstrap_core

* Operating levels
.param vddd={vdd-0.05} vcm=0.70
.param period=41.6667n release=600n
.param lsb={2*vref/256}

* Input at the centre of code 254
.param vin={(254-128+0.5)*lsb}

* Frames as the controller runs them
* The first sampling instant is the seventh rising CLK edge after PD
* release. SAMPLE and FIRE change half a nanosecond after each rising edge,
* about the controller's delay, so FIRE changes while CLK is high.
.param first={21*period+0.5n}

* Supplies and references, 1 ohm each
VDDA vdda_source 0 {vdd}
RDDA vdda_source vdda 1
VBOOT vddb_source 0 {vdd}
RBOOT vddb_source vddb 1
VREF vref_source 0 {vref}
RREF vref_source vref 1
VCM vcm_source 0 {vcm}
RCM vcm_source vcm 1
VDDD vddd 0 {vddd}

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
VSAMPLE sample_source 0 pulse({vddd} 0 {first} 1n 1n {8*period-1n} {12*period})
RSAMPLE sample_source sample 50
VFIRE fire_source 0 pulse(0 {vddd} {first} 1n 1n {8*period-1n} {12*period})
RFIRE fire_source fire 50

* DAC held at the input's code
* This is where a search ends, so the top plates stay near VCM while the
* drivers are on.
RDAC7 vddd dac7 50
RDAC6 vddd dac6 50
RDAC5 vddd dac5 50
RDAC4 vddd dac4 50
RDAC3 vddd dac3 50
RDAC2 vddd dac2 50
RDAC1 vddd dac1 50
RDAC0 0 dac0 50

* Core
XCORE vinp vinn vcm vref clk pd sample fire
+ dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 vdda vddb 0 bootstrap_core

* Run
* Four sampling instants, the last near 2.38 us, and its DRIVE edge
.control
set num_threads=1
save i(vboot) v(pd) v(vinp) v(vinn) v(xcore.top) v(xcore.drive) v(xcore.gbp) v(xcore.gbn)
tran 0.5n 2.41u
write bootstrap.raw
.endc

.end
