runsar timing block break-before-make gaps

.param period=41.667n
.param edge=50p

* supply
Vvdd   vdd_src 0 {vdd}
Rvdd   vdd_src vdda 1
Vvss   vss 0 0

* controller inputs through 1 kOhm
* SAMPLE falls at the sampling instant and rises again two periods later,
* FIRE stays high, so LATCH follows every falling CLK edge.
Vclk    clk_src 0 pulse(0 {vdd} 5n {edge} {edge} {period/2-edge} {period})
Vsample sample_src 0 pwl(0 {vdd} 46.7n {vdd} {46.7n+edge} 0 130n 0 {130n+edge} {vdd})
Vfire   fire_src 0 {vdd}
Vpd     pd_src 0 pwl(0 {vdd} 2n {vdd} {2n+edge} 0)
Rclk    clk_src clk 1k
Rsample sample_src sample 1k
Rfire   fire_src fire 1k
Rpd     pd_src pd 1k

* timing block
Xdut clk pd sample fire top topb topliftb trackb boost boostb liftb drive latch pdb pda vdda vss runsar_timing

* next-stage gates and wires
* Gate loads from the sizes that each phase drives in the core, at about
* 1.5 fF per um of minimum-length gate, plus the core's wire estimates.
XLtop      top      vss cparasitic c=7f
XLtopb     topb     vss cparasitic c=7f
XLtopliftb topliftb vss cparasitic c=7f
XLtrackb   trackb   vss cparasitic c=60f
XLboost    boost    vss cparasitic c=10f
XLboostb   boostb   vss cparasitic c=10f
XLliftb    liftb    vss cparasitic c=8f
XLdrive    drive    vss cparasitic c=30f
XLlatch    latch    vss cparasitic c=12f
XLpdb      pdb      vss cparasitic c=5f
XLpda      pda      vss cparasitic c=6f

* analysis
.control
set num_threads=1
save v(top) v(trackb) v(boost) v(drive) v(vdda)
tran 5p 200n 0 50p

* sampling instant: top switches, then bottom plates, then drivers
let half = 0.5 * v(vdda)[length(v(vdda)) - 1]
meas tran top_fall when v(top)=$&half fall=1
meas tran trackb_rise when v(trackb)=$&half rise=1
meas tran boost_fall when v(boost)=$&half fall=1
meas tran drive_rise when v(drive)=$&half rise=1
* tracking restart: drivers off, then bottom plates and top switches
meas tran drive_fall when v(drive)=$&half fall=1
meas tran trackb_fall when v(trackb)=$&half fall=1
meas tran boost_rise when v(boost)=$&half rise=2
meas tran top_rise when v(top)=$&half rise=2

let top_to_track = (trackb_rise - top_fall) * 1e9
let track_to_drive = (drive_rise - trackb_rise) * 1e9
let boost_to_drive = (drive_rise - boost_fall) * 1e9
let drive_to_track = (trackb_fall - drive_fall) * 1e9
let drive_to_boost = (boost_rise - drive_fall) * 1e9
let drive_to_top = (top_rise - drive_fall) * 1e9
compose gaps values $&top_to_track $&track_to_drive $&boost_to_drive $&drive_to_track $&drive_to_boost $&drive_to_top
let gap = vecmin(gaps)
echo "top_to_track_ns = $&top_to_track"
echo "track_to_drive_ns = $&track_to_drive"
echo "boost_to_drive_ns = $&boost_to_drive"
echo "drive_to_track_ns = $&drive_to_track"
echo "drive_to_boost_ns = $&drive_to_boost"
echo "drive_to_top_ns = $&drive_to_top"
echo "gap_ns = $&gap"
.endc

.end
