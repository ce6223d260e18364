* runsar_core: the analog core, drawn leaves joined with estimated wires between them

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

* Wires between the blocks
* Every block is drawn, and its own wires are in its extracted netlist. The
* wires between blocks are not drawn yet, so each is estimated from the core
* as placed (layout/runsar_core.py) at 0.1 fF per um of its Manhattan length.
* Bottom plates meet edge to edge and need none.
XWtp topp VSS cparasitic c=5f          ; 90 um: array to comparator, and down to the top switches
XWtn topn VSS cparasitic c=5f
XWgt gt VSS cparasitic c=12f           ; 120 um: the top switches' bootstrap below the drivers
XWgbp gbp VSS cparasitic c=1f          ; beside the sampler row's end
XWgbn gbn VSS cparasitic c=1f
XWtrackb trackb VSS cparasitic c=15f   ; 150 um: timing block to the sampler row's end
XWdrive drive VSS cparasitic c=3f
XWtop top VSS cparasitic c=3f
XWtopb topb VSS cparasitic c=3f
XWtopliftb topliftb VSS cparasitic c=3f
XWboost boost VSS cparasitic c=21f     ; 210 um: up to the sampler row and out to both ends
XWboostb boostb VSS cparasitic c=21f
XWliftb liftb VSS cparasitic c=21f
XWlatch latch VSS cparasitic c=20f     ; 200 um: past the drivers and the array to the comparator
XWpdb pdb VSS cparasitic c=20f
XWpda pda VSS cparasitic c=9f          ; 90 um: to the clamps on the axis

.ends runsar_core
