runsar controller through d_cosim, smoke test

.param vdd=1.2
.param vddd={vdd-0.05}
.param period=41.6667n
.csparam vddd={vddd}
.csparam period={period}

.include $ROOT/benches/sar_io.inc

* supplies
Vvddd  vddd_src 0 {vddd}
Rvddd  vddd_src vddd 1
Vvss   vss 0 0

* clock, rising edges at n*period
Vclk   clk_src 0 pulse(0 {vddd} 0 1n 1n {period/2-1n} {period})
Rclk   clk_src clk 50

* PD released at 100 ns, test mode off
Vpd    pd_src 0 pwl(0 {vddd} 100n {vddd} 101n 0)
Rpd    pd_src pd 50
Rtm    tm 0 50
Rtc7   tc7 0 50
Rtc6   tc6 0 50
Rtc5   tc5 0 50
Rtc4   tc4 0 50
Rtc3   tc3 0 50
Rtc2   tc2 0 50
Rtc1   tc1 0 50
Rtc0   tc0 0 50

* ideal comparator and SR latch on VDDA
* The input is given in codes with half an LSB added, so that the expected
* result is its integer part. It changes about a clock after each DONE, in tracking.
* The decision follows the DAC only while FIRE is high and CLK is low, and is
* held otherwise, as the NAND latch holds it.
Vlevel level 0 pwl(0 165.5 750n 165.5 751n 60.5 1250n 60.5 1251n 128.5
+                  1750n 128.5 1751n 127.5 2250n 127.5 2251n 255.5)
Bdac   dac_code 0 v = 128*u(v(dac7)-vddd/2) + 64*u(v(dac6)-vddd/2) + 32*u(v(dac5)-vddd/2)
+                  + 16*u(v(dac4)-vddd/2) + 8*u(v(dac3)-vddd/2) + 4*u(v(dac2)-vddd/2)
+                  + 2*u(v(dac1)-vddd/2) + u(v(dac0)-vddd/2)
Bideal ideal 0 v = vdd*u(v(level)-v(dac_code))
Bfire  evaluate 0 v = u(v(fire)-vddd/2)*u(vddd/2-v(clk))
Slatch ideal cmpin evaluate 0 latch_switch
Clatch cmpin 0 20f
.model latch_switch sw vt=0.5 vh=0.1 ron=100 roff=1t

* controller and pin loads
Xsar   clk pd tm tc7 tc6 tc5 tc4 tc3 tc2 tc1 tc0 cmpin
+      code7 code6 code5 code4 code3 code2 code1 code0 done cmp
+      dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 sample fire vddd vss runsar_sar_io
Ccode7 code7 0 10f
Ccode6 code6 0 10f
Ccode5 code5 0 10f
Ccode4 code4 0 10f
Ccode3 code3 0 10f
Ccode2 code2 0 10f
Ccode1 code1 0 10f
Ccode0 code0 0 10f
Cdone  done 0 10f
Ccmp   cmp 0 10f

.control
set num_threads=1
save clk pd cmpin sample fire done cmp dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0
+    code7 code6 code5 code4 code3 code2 code1 code0
tran 0.1n 2.75u
let half = vddd/2
let frames = 5

* first sampling instant on the ninth clock edge, after full tracking
meas tran sample_fall when v(sample)=half fall=1
meas tran fire_rise when v(fire)=half rise=1
meas tran clock_rise when v(clk)=half rise=10
let sample_edge = sample_fall/period
let fire_delay = fire_rise - clock_rise
print sample_edge fire_delay

* DONE, once a frame and one clock long
meas tran done_first when v(done)=half rise=1
meas tran done_last when v(done)=half rise=5
meas tran done_high integ v(done) from=0 to=2.75u
let done_spacing = (done_last - done_first)/(4*period)
let done_clocks = done_high/(vddd*period)
print done_spacing done_clocks

* CODE half a clock after each DONE
let expected = vector(5)
let expected[0] = 165
let expected[1] = 60
let expected[2] = 128
let expected[3] = 127
let expected[4] = 255
let errors = 0
let k = 0
while k lt frames
  let when = done_first + k*12*period + period/2
  let got = 0
  let bit = 7
  while bit ge 0
    let sample_at = when
    meas tran level_now find v(code$&bit) at=$&sample_at
    let got = 2*got + (level_now gt half)
    let bit = bit - 1
  end
  let want = expected[k]
  echo frame $&k code $&got expected $&want
  if got ne expected[k]
    let errors = errors + 1
  end
  let k = k + 1
end
if abs(sample_edge - 9) gt 0.05
  let errors = errors + 1
end
if abs(done_spacing - 12) gt 0.01 or abs(done_clocks - frames) gt 0.05
  let errors = errors + 1
end
echo smoke_errors = $&errors
.endc

.end
