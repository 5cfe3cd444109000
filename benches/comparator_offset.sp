comparator offset: decision threshold of the comparator behind the clock buffer, by bisection
.param tclk=15.625n level=0 before=-50m

* SUPPLIES AND REFERENCES
vdd vdd 0 {vdd}
vrefp refp 0 {vrefp}
vrefn refn 0 {vrefn}
rrefp refp vrefp 1
rrefn refn vrefn 1
vcm vgnd 0 {vcm}

* CLOCK FROM 50 OHM WITH 100 PS EDGES
vclk clks 0 pulse(0 {vdd} 2n 100p 100p {tclk/2-100p} {tclk})
rclk clks clk 50
xclk clk clki clkq clkdi clkdq vdd 0 clkbuf
cwclki clki 0 10f
cwclkq clkq 0 10f
cwclkdi clkdi 0 10f
cwclkdq clkdq 0 10f

* DIFFERENTIAL STEP
* The first edge decides on the level before, the second on the trial level, which is applied
* while the clock is low. 1 kOhm per leg stands above OTA2's output resistance at the clock, so
* kickback is not understated.
vinp inps 0 pwl(0 {vcm+before/2} {2n+tclk/2} {vcm+before/2} {2n+tclk/2+100p} {vcm+level/2})
vinn inns 0 pwl(0 {vcm-before/2} {2n+tclk/2} {vcm-before/2} {2n+tclk/2+100p} {vcm-level/2})
xrinp inps inp 0 rppd w=2u l=7.7u b=0 m=1
xrinn inns inn 0 rppd w=2u l=7.7u b=0 m=1
cwinp inp 0 40f
cwinn inn 0 40f

* COMPARATOR, LOADED BY ITS RETIMING FLIP-FLOP AND DAC
x1 inp inn clki q qb vdd 0 comparator
xretime q qb clkdi d db pin vdd 0 retime
xdac d db vgnd vgnd vgnd vgnd vrefp vrefn vdd 0 dac
cwq q 0 10f
cwqb qb 0 10f

* SECOND COMPARATOR ON CLKQ
vloadp loadp 0 {vcm+10m}
vloadn loadn 0 {vcm-10m}
x2 loadp loadn clkq q2 qb2 vdd 0 comparator
xretime2 q2 qb2 clkdq d2 db2 pin2 vdd 0 retime

.control
set num_threads=1
save v(vdd) v(q)

* BISECTION AFTER A LOW AND AFTER A HIGH DECISION
* Each trial runs two clock periods from the operating point. Ten halvings of the +-24 mV range
* leave 47 uV, below the 0.15 mV steps of the ramps that this search replaced. The threshold is
* the mean of the two searches, which takes out the comparator's memory of its last decision.
* Values that outlive a run are kept as shell variables, because each tran opens a new plot.
foreach before -0.05 0.05
  set low = -0.024
  set high = 0.024
  foreach halving 1 2 3 4 5 6 7 8 9 10
    let middle = ($low + $high)/2
    set middle = $&middle
    alterparam before = $before
    alterparam level = $middle
    reset
    tran 0.2n 24n
    let half = v(vdd)[0]/2
    let q_before = -1
    let q_trial = -1
    meas tran q_before find v(q) at=12n
    meas tran q_trial find v(q) at=23.5n
    if q_before < 0
      echo "no decision on the level before"
      quit 1
    end
    if q_trial < 0
      echo "no decision on the trial level"
      quit 1
    end

    * a decision that does not follow a 50 mV input means a swapped sign or a dead clock
    if $before < 0
      if q_before > half
        echo "q was high after -50 mV"
        quit 1
      end
    else
      if q_before < half
        echo "q was low after +50 mV"
        quit 1
      end
    end
    if q_trial > half
      set high = $middle
    else
      set low = $middle
    end
  end

  * a search that never moved one end found no threshold inside the range
  if $low = -0.024
    echo "threshold below the search range"
    quit 1
  end
  if $high = 0.024
    echo "threshold above the search range"
    quit 1
  end
  let found = ($low + $high)/2
  if $before < 0
    set level_up = $&found
  else
    set level_down = $&found
  end
end

let offset_mv = 1e3*($level_up + $level_down)/2
let hysteresis_mv = 1e3*($level_up - $level_down)
echo "offset_mv = $&offset_mv"
echo "hysteresis_mv = $&hysteresis_mv"
.endc
.end
