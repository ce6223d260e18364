runsar cdac bit weights

* By reciprocity the current that bottom plate k's source takes while its top
* plate alone is driven is jwC_k, so one run a side gives all nine weights.

* top plates
Vtopp topp_src 0 dc 0 ac 1
Rtopp topp_src topp 10
Vtopn topn_src 0 dc 0 ac 0
Rtopn topn_src topn 10

* bottom plates at AC ground, as the drivers hold them
Vbp7 bp7 0 0
Vbp6 bp6 0 0
Vbp5 bp5 0 0
Vbp4 bp4 0 0
Vbp3 bp3 0 0
Vbp2 bp2 0 0
Vbp1 bp1 0 0
Vbp0 bp0 0 0
Vbpd bpd 0 0
Vbn7 bn7 0 0
Vbn6 bn6 0 0
Vbn5 bn5 0 0
Vbn4 bn4 0 0
Vbn3 bn3 0 0
Vbn2 bn2 0 0
Vbn1 bn1 0 0
Vbn0 bn0 0 0
Vbnd bnd 0 0
Rbp7 bp7 botp7 10
Rbp6 bp6 botp6 10
Rbp5 bp5 botp5 10
Rbp4 bp4 botp4 10
Rbp3 bp3 botp3 10
Rbp2 bp2 botp2 10
Rbp1 bp1 botp1 10
Rbp0 bp0 botp0 10
Rbpd bpd botpd 10
Rbn7 bn7 botn7 10
Rbn6 bn6 botn6 10
Rbn5 bn5 botn5 10
Rbn4 bn4 botn4 10
Rbn3 bn3 botn3 10
Rbn2 bn2 botn2 10
Rbn1 bn1 botn1 10
Rbn0 bn0 botn0 10
Rbnd bnd botnd 10
Vvss vss 0 0

* array
Xdut topp topn
+ botp7 botp6 botp5 botp4 botp3 botp2 botp1 botp0 botpd
+ botn7 botn6 botn5 botn4 botn3 botn2 botn1 botn0 botnd vss runsar_cdac

* weights at 1 MHz
.control
set num_threads=1
let w = 2 * pi * 1e6
ac lin 1 1e6 1e6
compose cp values mag(i(vbpd)) mag(i(vbp0)) mag(i(vbp1)) mag(i(vbp2)) mag(i(vbp3)) mag(i(vbp4)) mag(i(vbp5)) mag(i(vbp6)) mag(i(vbp7))
let cp = cp / const.w
let totalp = mag(i(vtopp)) / const.w
alter @vtopp[acmag] = 0
alter @vtopn[acmag] = 1
ac lin 1 1e6 1e6
compose cn values mag(i(vbnd)) mag(i(vbn0)) mag(i(vbn1)) mag(i(vbn2)) mag(i(vbn3)) mag(i(vbn4)) mag(i(vbn5)) mag(i(vbn6)) mag(i(vbn7))
let cn = cn / const.w
let totaln = mag(i(vtopn)) / const.w

* ideal weights: the dummy and bit 0 one unit, bit k 2^k
compose ideal values 1 1 2 4 8 16 32 64 128
let unitp = (9 * mean(ac1.cp)) / 256
let unitn = (9 * mean(cn)) / 256
let weightp = ac1.cp / unitp
let weightn = cn / unitn
let errorp = abs(weightp - ideal)
let errorn = abs(weightn - ideal)
let weight_error_lsb = max(vecmax(errorp), vecmax(errorn))
let top_parasitic_ff = 1e15 * max(ac1.totalp - (9 * mean(ac1.cp)), totaln - (9 * mean(cn)))
let unit_ff = 1e15 * (unitp + unitn) / 2
echo "weights P (dummy, bits 0 to 7): $&weightp"
echo "weights N (dummy, bits 0 to 7): $&weightn"
echo "unit fF P N: $&unitp $&unitn"
echo "top plate own fF P N: $&ac1.totalp $&totaln"
print weight_error_lsb top_parasitic_ff unit_ff
.endc

.end
