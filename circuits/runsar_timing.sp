* runsar_timing: clock gate and break-before-make phases for the core

.subckt runsar_timing_inv A Y VDDA VSS wn=0.3u wp=0.45u l=0.13u
* Default size drives one gate input of the next stage
XMp Y A VDDA VDDA sg13_lv_pmos w={wp} l={l}
XMn Y A VSS VSS sg13_lv_nmos w={wn} l={l}
.ends runsar_timing_inv

.subckt runsar_timing_nand2 A B Y VDDA VSS
XMpa Y A VDDA VDDA sg13_lv_pmos w=0.45u l=0.13u
XMpb Y B VDDA VDDA sg13_lv_pmos w=0.45u l=0.13u
XMna Y A nm VSS sg13_lv_nmos w=0.45u l=0.13u
XMnb nm B VSS VSS sg13_lv_nmos w=0.45u l=0.13u
.ends runsar_timing_nand2

.subckt runsar_timing_nand3 A B C Y VDDA VSS
XMpa Y A VDDA VDDA sg13_lv_pmos w=0.45u l=0.13u
XMpb Y B VDDA VDDA sg13_lv_pmos w=0.45u l=0.13u
XMpc Y C VDDA VDDA sg13_lv_pmos w=0.45u l=0.13u
XMna Y A na VSS sg13_lv_nmos w=0.6u l=0.13u           ; three in series, so twice the NAND2's width
XMnb na B nb VSS sg13_lv_nmos w=0.6u l=0.13u
XMnc nb C VSS VSS sg13_lv_nmos w=0.6u l=0.13u
.ends runsar_timing_nand3

.subckt runsar_timing_nor2 A B Y VDDA VSS
XMpa pm A VDDA VDDA sg13_lv_pmos w=0.9u l=0.13u
XMpb Y B pm VDDA sg13_lv_pmos w=0.9u l=0.13u
XMna Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMnb Y B VSS VSS sg13_lv_nmos w=0.3u l=0.13u
.ends runsar_timing_nor2

* Phase spacing: two starved inverters with 1 um gates give about 1 ns at
* typical, still positive at ff and under 3 ns at ss, -40 C.
.subckt runsar_timing_delay A Y VDDA VSS
X1 A m VDDA VSS runsar_timing_inv wn=0.15u wp=0.3u l=1u
X2 m Y VDDA VSS runsar_timing_inv wn=0.15u wp=0.3u l=1u
.ends runsar_timing_delay

.subckt runsar_timing CLK PD SAMPLE FIRE TOP TOPB TOPLIFTB TRACKB BOOST BOOSTB LIFTB DRIVE LATCH PDB PDA VDDA VSS

* Power-down
XIpd PD PDB VDDA VSS runsar_timing_inv                            ; one SR-latch reset gate, minimum size
XIpda PDB PDA VDDA VSS runsar_timing_inv                          ; two top-plate clamps, minimum size

* Comparator clock
* PD meets CLK in the first gate, so no core node follows CLK in power-down.
* FIRE changes only while CLK is high, so LATCH has no glitch.
XGclk CLK PD clkn VDDA VSS runsar_timing_nor2
XGfire clkn FIRE latchb VDDA VSS runsar_timing_nand2
XIlatch latchb LATCH VDDA VSS runsar_timing_inv wn=0.6u wp=1.2u    ; the comparator buffers LATCH itself

* Track request, forced by PD
XGs SAMPLE PD sb VDDA VSS runsar_timing_nor2
XIs sb s VDDA VSS runsar_timing_inv
XD1 s sd VDDA VSS runsar_timing_delay
XD2 sd sdd VDDA VSS runsar_timing_delay
XD3 sdd sddd VDDA VSS runsar_timing_delay

* Top plates: open at s, close one delay after s
* TOP and TOPB run the top plates' bootstrap, which holds its gate off in
* power-down, where the clamps hold the plates instead.
XGtop s sd PDB topn VDDA VSS runsar_timing_nand3
XItop topn TOP VDDA VSS runsar_timing_inv wn=0.6u wp=1.2u          ; the bootstrap's start gate, TOPB, the lift gates and 5 fF of wire
XItopb TOP TOPB VDDA VSS runsar_timing_inv wn=0.6u wp=1.2u         ; its lower discharge gate, at once, since it sets the sampling instant
XDtoplift TOP topd VDDA VSS runsar_timing_delay
XGtoplift TOP topd TOPLIFTB VDDA VSS runsar_timing_nand2          ; one 1 um bottom-plate switch, no hurry

* Bottom plates: open one delay after the top plates, close three delays after s
* The drivers' release kicks the floating plates up, and the top switches'
* boosted gate needs about a delay to rise. The bottom plates start tracking a
* delay after that, so that the top switches hold both top plates near VCM
* before the bottom plates pull on them.
XGtrack sd sddd trackn VDDA VSS runsar_timing_nand2
XItrack trackn track VDDA VSS runsar_timing_inv wn=0.6u wp=1.2u
XItrackb track TRACKB VDDA VSS runsar_timing_inv wn=1u wp=2u       ; 26 um of sampler PMOS gate and 20 fF of wire

* Bottom-plate bootstraps
* The boost starts with the PMOS halves, while each bootstrap's capacitor
* still sits on VSS, so its gates rise only to about VDDA. One delay later the
* capacitor is lifted onto the input, and the gates follow the input from
* then on, no faster than the plates. PD holds the bootstraps charging with
* their gates off.
XGboost sd sddd PDB boostn VDDA VSS runsar_timing_nand3
XIboost boostn BOOST VDDA VSS runsar_timing_inv                   ; two bootstraps' start and stop gates and 5 fF of wire
XIboostb BOOST BOOSTB VDDA VSS runsar_timing_inv                  ; two lower discharge gates and 5 fF of wire
XDlift BOOST boostd VDDA VSS runsar_timing_delay
XGlift BOOST boostd LIFTB VDDA VSS runsar_timing_nand2             ; two 1 um bottom-plate switches, no hurry

* Drivers: on two delays after s falls, off as soon as s rises
XGdrive s sdd driven VDDA VSS runsar_timing_nor2
XIdrive1 driven drivem VDDA VSS runsar_timing_inv
XIdrive2 drivem DRIVE VDDA VSS runsar_timing_inv wn=0.6u wp=1.2u   ; the drivers' 9 um enable buffer and 15 fF of wire

.ends runsar_timing
