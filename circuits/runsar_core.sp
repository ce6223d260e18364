* runsar_core: the analog core, leaves joined with estimated wire loads

.subckt runsar_core VINP VINN VCM VREF CLK PD SAMPLE FIRE
+ DAC7 DAC6 DAC5 DAC4 DAC3 DAC2 DAC1 DAC0 CMP VDDA VSS

* Phases
XTIM CLK PD SAMPLE FIRE top topb topliftb trackb boost boostb liftb drive latch pdb pda VDDA VSS runsar_timing

* Sampler
XSMP VINP VINN VCM topp topn
+ botp7 botp6 botp5 botp4 botp3 botp2 botp1 botp0 botpd
+ botn7 botn6 botn5 botn4 botn3 botn2 botn1 botn0 botnd
+ gt pda gbp gbn trackb VDDA VSS runsar_sampler

* Boosted gates
* One bootstrap a side for the bottom-plate NMOS halves, and one on VCM for
* both top switches
XBSP VINP gbp boost boostb liftb VDDA VSS runsar_bootstrap
XBSN VINN gbn boost boostb liftb VDDA VSS runsar_bootstrap
XBST VCM gt top topb topliftb VDDA VSS runsar_bootstrap

* Capacitor array
XDAC topp topn
+ botp7 botp6 botp5 botp4 botp3 botp2 botp1 botp0 botpd
+ botn7 botn6 botn5 botn4 botn3 botn2 botn1 botn0 botnd VSS runsar_cdac

* Reference drivers
XDRV DAC7 DAC6 DAC5 DAC4 DAC3 DAC2 DAC1 DAC0 drive
+ botp7 botp6 botp5 botp4 botp3 botp2 botp1 botp0 botpd
+ botn7 botn6 botn5 botn4 botn3 botn2 botn1 botn0 botnd VREF VDDA VSS runsar_driver

* Comparator
* Its positive input takes the N top plate, so CMP is high when the input
* lies above the DAC level and the trial bit is kept.
XCMP topn topp latch pdb CMP VDDA VSS runsar_comparator

* Wire loads
* Top plates run from the array's centre to the comparator, bottom plates
* across their group's span of the array.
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

.ends runsar_core
