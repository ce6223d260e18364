runsar comparator input-referred offset

* VCM sits where the slow-corner decision time stops improving
.param vcm=0.70
.param period=41.667n

* search range, halved this many times
.param span=40m
.param steps=7

* differential inputs of the judged decision and of the one before it
.param level=0
.param earlier={-span}

* supply
Vvdd   vdd_src 0 {vdd}
Rvdd   vdd_src vdda 1
Vvss   vss 0 0

* inputs, each through 1 kOhm onto the DAC capacitance
* The input leaves the earlier level 5 ns after the first LATCH pulse, and
* has about 15 time constants (1 ns each) to settle before the judged one.
Vinp   inp_src 0 pwl(0 {vcm+earlier/2} 45n {vcm+earlier/2} 46n {vcm+level/2})
Vinn   inn_src 0 pwl(0 {vcm-earlier/2} 45n {vcm-earlier/2} 46n {vcm-level/2})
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

.csparam span={span}
.csparam steps={steps}
.csparam period={period}
.csparam supply={vdd}

* trip-point search
* Each step starts at PD release and judges the second decision. The first,
* at the earlier level below the range, leaves the SR latch holding a real
* low decision, so every judged decision meets the same latch state and NAND
* load on the comparator outputs (design review, R4).
* CMP is read 19 ns after each LATCH edge, just before LATCH falls. Samples
* are indexed rather than measured, because meas prints its results as figures.
.control
set num_threads=1
save v(cmp)

let low = -span/2
let high = span/2
let resolution = span/2^steps
let low_judged = 0
let high_judged = 0
let index = 0
let searching = 1
let first_read = 39n
let stop = 39n + period
let offset_span_mv = span*1e3
let offset_resolution_mv = resolution*1e3
echo offset_span_mv = $&offset_span_mv
echo offset_resolution_mv = $&offset_resolution_mv

while searching
  * bisect, then judge each end of the range that the bracket still touches
  let expected = -1
  if index lt steps
    let point = (low + high)/2
  else
    if low_judged eq 0
      let point = low
      let expected = 0
    else
      if high_judged eq 0
        let point = high
        let expected = 1
      else
        let searching = 0
      end
    end
  end

  if searching
    alterparam level = $&point
    reset
    * steps of at most 200 ps: the thirty samples at typical found the same
    * trips as with the 50 ps ceiling, for 40 % of the CPU
    tran 50p $&stop 0 200p
    let first = v(cmp)[floor(mean(time le first_read)*length(time) - 0.5)]
    let judged = v(cmp)[length(time) - 1]
    let index = index + 1
    echo search $&index level $&point earlier $&first judged $&judged

    if first gt 0.1*supply
      echo error: the decision before step $&index is not low
      quit 1
    end
    if judged gt 0.1*supply and judged lt 0.9*supply
      echo error: the decision of step $&index has not settled
      quit 1
    end
    let bit = judged gt supply/2
    if expected ge 0 and bit ne expected
      echo error: the trip lies outside the search range
      quit 1
    end
    if bit
      let high = point
      let high_judged = 1
    else
      let low = point
      let low_judged = 1
    end
  end
end

let offset_steps = index
echo offset_steps = $&offset_steps
.endc

.end
