* runsar comparator: Lewis-Gray latch, NAND SR latch, output buffer

.subckt runsar_comparator INP INN LATCH PDB CMP VDDA VSS

* clock buffer
XMclk1n  latchb LATCH  VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1  ; light load on the LATCH net
XMclk1p  latchb LATCH  VDDA VDDA sg13_lv_pmos w=1u   l=0.13u ng=1  ; twice the NMOS for even edges
XMclk2n  clk    latchb VSS  VSS  sg13_lv_nmos w=1u   l=0.13u ng=1  ; drives the tail and four resets, a larger stage was slower
XMclk2p  clk    latchb VDDA VDDA sg13_lv_pmos w=2u   l=0.13u ng=1  ; twice the NMOS for even edges

* tail switch
XMtail   tail clk VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2  ; keeps the tail under 0.1 V while the pair integrates

* input pair, 7 fingers of 2/1 um a side
* 14 um² for 1.5 mV pair sigma, and each finger draws its own 2 nm dL on 1 um.
XMinp1   dp   INP  tail VSS  sg13_lv_nmos w=2u l=1u ng=1
XMinp2   dp   INP  tail VSS  sg13_lv_nmos w=2u l=1u ng=1
XMinp3   dp   INP  tail VSS  sg13_lv_nmos w=2u l=1u ng=1
XMinp4   dp   INP  tail VSS  sg13_lv_nmos w=2u l=1u ng=1
XMinp5   dp   INP  tail VSS  sg13_lv_nmos w=2u l=1u ng=1
XMinp6   dp   INP  tail VSS  sg13_lv_nmos w=2u l=1u ng=1
XMinp7   dp   INP  tail VSS  sg13_lv_nmos w=2u l=1u ng=1
XMinn1   dn   INN  tail VSS  sg13_lv_nmos w=2u l=1u ng=1
XMinn2   dn   INN  tail VSS  sg13_lv_nmos w=2u l=1u ng=1
XMinn3   dn   INN  tail VSS  sg13_lv_nmos w=2u l=1u ng=1
XMinn4   dn   INN  tail VSS  sg13_lv_nmos w=2u l=1u ng=1
XMinn5   dn   INN  tail VSS  sg13_lv_nmos w=2u l=1u ng=1
XMinn6   dn   INN  tail VSS  sg13_lv_nmos w=2u l=1u ng=1
XMinn7   dn   INN  tail VSS  sg13_lv_nmos w=2u l=1u ng=1

* cross-coupled NMOS, 3 fingers of 3/0.35 um a side
* 3.15 um² against 7.6*G² = 1.75 um² with the measured G = 0.48.
XMlatn1  outn outp dp   VSS  sg13_lv_nmos w=3u l=0.35u ng=1
XMlatn2  outn outp dp   VSS  sg13_lv_nmos w=3u l=0.35u ng=1
XMlatn3  outn outp dp   VSS  sg13_lv_nmos w=3u l=0.35u ng=1
XMlatp1  outp outn dn   VSS  sg13_lv_nmos w=3u l=0.35u ng=1
XMlatp2  outp outn dn   VSS  sg13_lv_nmos w=3u l=0.35u ng=1
XMlatp3  outp outn dn   VSS  sg13_lv_nmos w=3u l=0.35u ng=1

* cross-coupled PMOS loads, 3 fingers of 1/0.13 um a side
* Strong, so the winning output returns high quickly for the SR latch.
XMldn1   outn outp VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1
XMldn2   outn outp VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1
XMldn3   outn outp VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1
XMldp1   outp outn VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1
XMldp2   outp outn VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1
XMldp3   outp outn VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1

* reset switches
XMrdp    dp   clk VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1  ; small, recharges in the 20 ns low phase
XMrdn    dn   clk VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1  ; small, recharges in the 20 ns low phase
XMroutp  outp clk VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1  ; small, adds little to the regenerating node
XMroutn  outn clk VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1  ; small, adds little to the regenerating node

* output isolation
* A matched inverter pair per output isolates the regenerating nodes from the NAND
* PMOS, whose gate load follows the held state and gave 0.3 mV of decision memory.
XMisn1   outnb outn  VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1  ; light load on the latch output
XMisp1   outnb outn  VDDA VDDA sg13_lv_pmos w=1u   l=0.13u ng=1  ; twice the NMOS for even edges
XMisn2   setb  outnb VSS  VSS  sg13_lv_nmos w=1u   l=0.13u ng=1  ; drives one NAND input
XMisp2   setb  outnb VDDA VDDA sg13_lv_pmos w=2u   l=0.13u ng=1  ; twice the NMOS for even edges
XMisn3   outpb outp  VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1  ; light load on the latch output
XMisp3   outpb outp  VDDA VDDA sg13_lv_pmos w=1u   l=0.13u ng=1  ; twice the NMOS for even edges
XMisn4   rstb  outpb VSS  VSS  sg13_lv_nmos w=1u   l=0.13u ng=1  ; drives one NAND input
XMisp4   rstb  outpb VDDA VDDA sg13_lv_pmos w=2u   l=0.13u ng=1  ; twice the NMOS for even edges

* SR latch
* Each set or reset input drives the bottom NMOS of its NAND, and the tied-high
* input on the set side matches PDB, so both NANDs load alike.
XMsetp1  q   qb   VDDA VDDA sg13_lv_pmos w=1u   l=0.13u ng=1  ; quick rise of q
XMsetp2  q   setb VDDA VDDA sg13_lv_pmos w=1u   l=0.13u ng=1  ; quick rise of q
XMsetp3  q   VDDA VDDA VDDA sg13_lv_pmos w=1u   l=0.13u ng=1  ; off, matches the PDB device
XMsetn1  q   VDDA set1 VSS  sg13_lv_nmos w=1.5u l=0.13u ng=1  ; three in series
XMsetn2  set1 qb  set2 VSS  sg13_lv_nmos w=1.5u l=0.13u ng=1  ; three in series
XMsetn3  set2 setb VSS VSS  sg13_lv_nmos w=1.5u l=0.13u ng=1  ; three in series
XMrstp1  qb  q    VDDA VDDA sg13_lv_pmos w=1u   l=0.13u ng=1  ; quick rise of qb
XMrstp2  qb  rstb VDDA VDDA sg13_lv_pmos w=1u   l=0.13u ng=1  ; quick rise of qb
XMrstp3  qb  PDB  VDDA VDDA sg13_lv_pmos w=1u   l=0.13u ng=1  ; forces qb high in power-down
XMrstn1  qb  PDB  rst1 VSS  sg13_lv_nmos w=1.5u l=0.13u ng=1  ; three in series
XMrstn2  rst1 q   rst2 VSS  sg13_lv_nmos w=1.5u l=0.13u ng=1  ; three in series
XMrstn3  rst2 rstb VSS VSS  sg13_lv_nmos w=1.5u l=0.13u ng=1  ; three in series

* output buffer
XMbufn   CMP qb VSS  VSS  sg13_lv_nmos w=1u l=0.13u ng=1  ; 20 fF next stage
XMbufp   CMP qb VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=1  ; twice the NMOS for even edges

* layout dummies at the row ends, every terminal on its rail
XMdum1   VSS  VSS  VSS  VSS  sg13_lv_nmos w=2u   l=1u    ng=1
XMdum2   VSS  VSS  VSS  VSS  sg13_lv_nmos w=2u   l=1u    ng=1
XMdum3   VSS  VSS  VSS  VSS  sg13_lv_nmos w=2u   l=1u    ng=1
XMdum4   VSS  VSS  VSS  VSS  sg13_lv_nmos w=2u   l=1u    ng=1
XMdum5   VSS  VSS  VSS  VSS  sg13_lv_nmos w=3u   l=0.35u ng=1
XMdum6   VSS  VSS  VSS  VSS  sg13_lv_nmos w=3u   l=0.35u ng=1
XMdum7   VDDA VDDA VDDA VDDA sg13_lv_pmos w=1u   l=0.13u ng=1
XMdum8   VDDA VDDA VDDA VDDA sg13_lv_pmos w=1u   l=0.13u ng=1

.ends runsar_comparator
