* runsar_bootstrap: boosted gate for one side's bottom-plate NMOS halves

* While BOOST is low, CB charges to VDDA and GATE sits at VSS. BOOST puts CB's
* top plate on GATE, and LIFTB then lets its bottom plate follow VIN, so the
* gate drive no longer depends on the input. Every device sees at most about
* VDDA once GATE has settled.
.subckt runsar_bootstrap VIN GATE BOOST BOOSTB LIFTB VDDA VSS

* Boost capacitor
XCb top bot cap_cmim w=16.5u l=16.5u                       ; 410 fF, ten times the 40 fF of gates, wire and wells it lifts once drawn

* Charge while held
XMbot bot LIFTB VSS VSS sg13_lv_nmos w=1u l=0.13u         ; holds the bottom plate within 0.07 V of VSS while the boost starts
XMchg VDDA GATE top top sg13_lv_pmos w=0.5u l=0.13u        ; refills CB in the 333 ns hold, off once GATE follows top

* Gate discharge
* The upper device's gate at VDDA keeps the lower one's drain under VDDA.
XMoff1 GATE VDDA off VSS sg13_lv_nmos w=1u l=0.13u         ; twice XMconn, so GATE falls before DRIVE
XMoff2 off BOOSTB VSS VSS sg13_lv_nmos w=1u l=0.13u

* Boost
* The input device is long, so the bottom plate, and with it the boost above
* VDDA, rises slower than the sampler's PMOS halves carry the plates.
XMconn GATE pg top top sg13_lv_pmos w=0.5u l=0.13u         ; top plate to some 20 fF of gates in about 1 ns
XMin bot GATE VIN VSS sg13_lv_nmos w=0.15u l=0.5u           ; some 4 ns on CB at typical, by hand
XMfollow pg GATE bot VSS sg13_lv_nmos w=0.3u l=0.13u       ; holds pg on the bottom plate
XMstart pg BOOST bot VSS sg13_lv_nmos w=0.5u l=0.13u       ; turns XMconn on, overriding XMrelease
XMrelease pg GATE top top sg13_lv_pmos w=0.15u l=0.5u     ; turns XMconn off as GATE falls, weaker than XMstart

.ends runsar_bootstrap
